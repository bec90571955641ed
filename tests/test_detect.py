# ----------------------------------------------------------------------------
# test_detect.py   tests of the trip, timing and current figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import detect

VDD = 1.2
CLOCK = 1e-6


def det_wave(pattern, start=0.0):
    """DET registered at falling edges: high for whole clocks after each trip."""
    t, v = [start], [0.0]
    for k, level in enumerate(pattern):
        edge = start + (k + 0.5) * CLOCK
        t += [edge, edge + 1e-9]
        v += [v[-1], VDD * level]
    t.append(start + (len(pattern) + 1) * CLOCK)
    v.append(v[-1])
    return np.array(t), np.array(v)


# trips
def test_one_trip_per_period():
    t, v = det_wave([1, 0, 0, 0] * 5)
    counts = detect.trips_per_period(t, v, VDD, 0.5e-6, 20.5e-6, CLOCK, 4e-6)
    assert list(counts) == [1] * 5


def test_trip_on_every_clock_counts_every_clock():
    t, v = det_wave([1] * 20)
    counts = detect.trips_per_period(t, v, VDD, 0.5e-6, 20.5e-6, CLOCK, 4e-6)
    assert list(counts) == [4] * 5


def test_missing_trip_is_found_in_either_order():
    for pattern, worst in (([1, 0, 0, 0] * 4 + [0] * 4, 4), ([0] * 4 + [1, 0, 0, 0] * 4, 0)):
        t, v = det_wave(pattern)
        counts = detect.trips_per_period(t, v, VDD, 0.5e-6, 20.5e-6, CLOCK, 4e-6)
        assert counts.min() == 0
        assert int(np.argmin(counts)) == worst


def test_window_must_hold_whole_periods():
    t, v = det_wave([1] * 20)
    with pytest.raises(detect.MeasureError):
        detect.trips_per_period(t, v, VDD, 0.5e-6, 18.5e-6, CLOCK, 4e-6)


def test_window_outside_waveform_fails():
    t, v = det_wave([1] * 4)
    with pytest.raises(detect.MeasureError):
        detect.trips_per_period(t, v, VDD, 0.5e-6, 20.5e-6, CLOCK, 4e-6)


# timing
def test_first_rise_interpolates():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert detect.first_rise(t, v, 0.6) == pytest.approx(1.5e-6)
    assert detect.first_rise(t, v, 0.3) == pytest.approx(1.25e-6)


def test_first_rise_ignores_falling_edge():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    v = np.array([1.2, 0.0, 0.0, 1.2, 1.2])
    assert detect.first_rise(t, v, 0.6, after=0.5e-6) == pytest.approx(2.5e-6)
    assert detect.first_rise(t, v, 0.6) == pytest.approx(2.5e-6)


def test_no_rise_fails():
    with pytest.raises(detect.MeasureError):
        detect.first_rise([0.0, 1.0], [0.0, 0.1], 0.6)


# current and gain
def test_mean_of_square_wave():
    t = np.array([0, 1, 1, 2, 2, 3, 3, 4]) * 1e-6
    v = np.array([3, 3, 1, 1, 3, 3, 1, 1]) * 1e-6
    assert detect.mean(t, v, 0.0, 4e-6) == pytest.approx(2e-6)
    assert detect.mean(t, v, 0.0, 0.9e-6) == pytest.approx(3e-6)
    assert detect.mean(t, v, 1.1e-6, 1.9e-6) == pytest.approx(1e-6)


def test_garbled_waveform_fails():
    with pytest.raises(detect.MeasureError):
        detect.mean([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 0.0, 2.0)
    with pytest.raises(detect.MeasureError):
        detect.mean([0.0, 1.0], [1.0], 0.0, 1.0)


def test_tone_gain_at_worst_phase():
    n = np.arange(60)
    samples = 0.1 * np.sin(2 * np.pi * n / 4 + np.pi / 4)
    assert detect.tone_gain_db(samples, CLOCK, 250e3, 0.05) == pytest.approx(6.0206, abs=1e-3)
    assert detect.tone_gain_db(samples, CLOCK, 250e3, 0.1) == pytest.approx(0.0, abs=1e-3)


def test_tone_gain_needs_whole_periods():
    with pytest.raises(detect.MeasureError):
        detect.tone_gain_db(np.ones(61), CLOCK, 250e3, 0.05)


# reading phase
def test_reading_half_a_clock_after_the_edge():
    t, v = det_wave([1, 0, 0, 0] * 5)
    counts = detect.trips_per_period(t, v, VDD, 0.5e-6, 20.5e-6, CLOCK, 4e-6, read=0.5e-6 + 0.5 * CLOCK)
    assert list(counts) == [1] * 5


def test_reading_outside_the_first_clock_fails():
    t, v = det_wave([1, 0, 0, 0] * 5)
    with pytest.raises(detect.MeasureError):
        detect.trips_per_period(t, v, VDD, 0.0, 20e-6, CLOCK, 4e-6, read=1.5e-6)


def test_first_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([1.2, 1.2, 0.0, 0.0])
    assert detect.first_fall(t, v, 0.6) == pytest.approx(1.5)
    with pytest.raises(detect.MeasureError):
        detect.first_fall(t, v, 0.6, after=2.5)


# tone amplitude
def test_tone_amplitude_known_answer():
    n = np.arange(60)
    samples = 0.08 * np.cos(2 * np.pi * 0.25 * n + 0.3)
    assert detect.tone_amplitude(samples, CLOCK, 250e3) == pytest.approx(0.08, rel=1e-9)
    assert detect.tone_gain_db(samples, CLOCK, 250e3, 0.04) == pytest.approx(6.0206, abs=1e-3)


def test_tone_amplitude_rejects_partial_periods_and_nan():
    with pytest.raises(detect.MeasureError):
        detect.tone_amplitude(np.ones(10), CLOCK, 250e3)
    with pytest.raises(detect.MeasureError):
        detect.tone_amplitude(np.full(8, np.nan), CLOCK, 250e3)


# bank lines
def line_waves(order, clocks=8):
    """Lines that take one clock each in the given order, p2 in each clock's second half."""
    t = np.arange(0, clocks * CLOCK, 1e-9)
    p2 = np.where((t % CLOCK) >= 0.55 * CLOCK, VDD, 0.0)
    lines = {name: np.zeros_like(t) for name in ("a0", "b0", "a1", "b1")}
    for clock in range(clocks):
        name = order[clock % len(order)]
        on = (t >= (clock + 0.52) * CLOCK) & (t < (clock + 1.51) * CLOCK)
        lines[name][on] = VDD
    return t, lines, p2


def test_line_sequence_in_order():
    t, lines, p2 = line_waves(["a0", "b0", "a1", "b1"])
    assert detect.line_sequence_errors(t, lines, p2, 0.6, 0.0, 8 * CLOCK) == 0


def test_line_sequence_skipped_or_repeated_bank():
    for order in (["a0", "b0", "b1", "a1"], ["a0", "a0", "b0", "a1"]):
        t, lines, p2 = line_waves(order)
        assert detect.line_sequence_errors(t, lines, p2, 0.6, 0.0, 8 * CLOCK) > 0


def test_line_sequence_two_lines_on():
    t, lines, p2 = line_waves(["a0", "b0", "a1", "b1"])
    lines["a1"][:] = VDD
    assert detect.line_sequence_errors(t, lines, p2, 0.6, 0.0, 8 * CLOCK) >= 6


def test_line_sequence_needs_pulses():
    t, lines, p2 = line_waves(["a0", "b0", "a1", "b1"])
    with pytest.raises(detect.MeasureError):
        detect.line_sequence_errors(t, lines, np.zeros_like(p2), 0.6, 0.0, 8 * CLOCK)


# search bits
def search_waves(decisions, kept):
    """Clock falling at k+0.5 us, comp per clock, cal ending on the edge after the last bit."""
    t = np.arange(0, 10 * CLOCK, 1e-9)
    clk = np.where((t % CLOCK) < 0.5 * CLOCK, VDD, 0.0)
    comp = np.zeros_like(t)
    # bit 4 on the edge at 2.5 us, bit 0 at 6.5 us, cal released at 7.5 us
    for k, bit in enumerate((4, 3, 2, 1, 0)):
        edge = (2.5 + k) * CLOCK
        comp[(t > edge - 0.4 * CLOCK) & (t < edge + 0.05 * CLOCK)] = VDD * decisions[bit]
    cal = np.where(t < 7.5 * CLOCK + 1e-9, VDD, 0.0)
    bits = [np.where(t > 7.5 * CLOCK, VDD * kept[bit], 0.0) for bit in range(5)]
    return t, clk, cal, comp, bits


def test_search_bits_follow_decisions():
    decisions = [1, 0, 1, 1, 0]
    t, clk, cal, comp, bits = search_waves(decisions, decisions)
    assert detect.search_errors(t, clk, cal, comp, bits, 0.6, 0.0) == 0


def test_search_bit_against_its_decision_in_both_orders():
    for kept in ([0, 0, 1, 1, 0], [1, 0, 1, 1, 1]):
        t, clk, cal, comp, bits = search_waves([1, 0, 1, 1, 0], kept)
        assert detect.search_errors(t, clk, cal, comp, bits, 0.6, 0.0) == 1


def test_search_without_release_fails():
    t, clk, cal, comp, bits = search_waves([1, 0, 1, 1, 0], [1, 0, 1, 1, 0])
    with pytest.raises(detect.MeasureError):
        detect.search_errors(t, clk, np.full_like(t, VDD), comp, bits, 0.6, 0.0)
