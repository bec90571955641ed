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
