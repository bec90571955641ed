# ----------------------------------------------------------------------------
# test_bankreturn.py   tests of the charged-bank return figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import bankreturn, detect, integrators

VDD = 1.2
CLOCK = 1e-6


def ring(radius, count=20, first=0.3, second=0.2):
    """Held samples of y[n] = -radius * y[n-2] from two charged banks."""
    held = [first, second]
    for _ in range(count - 2):
        held.append(-radius * held[-2])
    return np.array(held)


# known answers
def test_damped_return_is_read_exactly():
    mean, worst = bankreturn.return_ratios(ring(32 / 34), 32 / 34)
    assert mean == pytest.approx(0.941176, abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_lossless_return_is_read_exactly():
    mean, worst = bankreturn.return_ratios(ring(1.0), 1.0)
    assert mean == pytest.approx(1.0, abs=1e-9)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_termination_twice_as_strong_is_seen():
    mean, worst = bankreturn.return_ratios(ring(32 / 36), 32 / 34)
    assert mean == pytest.approx(0.8889, abs=1e-4)
    assert worst == pytest.approx(5.56, abs=0.01)


def test_return_without_inversion_fails_by_far():
    held = ring(-1.0)
    mean, worst = bankreturn.return_ratios(held, 1.0)
    assert mean == pytest.approx(1.0, abs=1e-9)
    assert worst == pytest.approx(200.0, abs=1e-6)


# worst pick
def test_worst_ratio_found_in_either_order():
    for early, late in ((1.01, 0.98), (0.98, 1.01)):
        held = ring(1.0)
        held[4:] *= early
        held[14:] *= late
        _, worst = bankreturn.return_ratios(held, 1.0)
        assert worst == pytest.approx(2.0, abs=1e-6)


# sampling
def test_held_samples_read_the_middle_of_p1():
    t = np.arange(0, 30e-6, 5e-9)
    phase = np.mod(t, CLOCK)
    p2 = np.where((phase > 0.52e-6) & (phase < 0.98e-6), VDD, 0.0)
    clock = np.floor((t - 0.5e-6) / CLOCK)
    # the output steps at every p2 rise and holds until the next one
    y = np.where(clock >= 0, 0.01 * clock + 0.1, 0.0)
    held = bankreturn.held_samples(t, y, p2, VDD, 4e-6, 10)
    assert held == pytest.approx(0.01 * np.arange(4, 14) + 0.1, abs=1e-9)


def test_burst_is_a_quarter_rate_square_wave_then_zero():
    points = np.array(integrators.burst(0.75e-6, clocks=8, half=0.2).split(), dtype=float)
    t, v = points[0::2], points[1::2]
    middle = np.interp(1.25e-6 + np.arange(10) * CLOCK, t, v)
    assert middle == pytest.approx([0.2, 0.2, -0.2, -0.2, 0.2, 0.2, -0.2, -0.2, 0.0, 0.0])


# garbled input
def test_dead_bank_fails():
    with pytest.raises(detect.MeasureError):
        bankreturn.return_ratios(np.zeros(20), 1.0)


def test_too_few_samples_fail():
    with pytest.raises(detect.MeasureError):
        bankreturn.return_ratios(np.array([0.3, 0.2]), 1.0)


def test_non_finite_samples_fail():
    held = ring(1.0)
    held[7] = np.nan
    with pytest.raises(detect.MeasureError):
        bankreturn.return_ratios(held, 1.0)


def test_missing_p2_fails():
    t = np.arange(0, 30e-6, 5e-9)
    with pytest.raises(detect.MeasureError):
        bankreturn.held_samples(t, np.ones_like(t), np.zeros_like(t), VDD, 4e-6, 10)


def test_samples_past_the_run_fail():
    t = np.arange(0, 10e-6, 5e-9)
    p2 = np.where(np.mod(t, CLOCK) > 0.52e-6, VDD, 0.0)
    with pytest.raises(detect.MeasureError):
        bankreturn.held_samples(t, np.ones_like(t), p2, VDD, 4e-6, 10)


# bank-line order
def clocked_lines(order, clocks=9, step=1e-9):
    """p1, p2 and one line per clock in the given order, early lines alike."""
    t = np.arange(0, clocks * CLOCK, step)
    phase = np.mod(t, CLOCK)
    waves = {"p1": np.where((phase > 0.01e-6) & (phase < 0.48e-6), VDD, 0.0),
             "p2": np.where((phase > 0.52e-6) & (phase < 0.98e-6), VDD, 0.0)}
    for name in bankreturn.LINES + bankreturn.EARLY:
        waves[name] = np.zeros_like(t)
    for clock in range(clocks):
        line = order[clock % len(order)]
        on = (t > (clock + 0.49) * CLOCK) & (t < (clock + 1.485) * CLOCK)
        waves[line][on] = VDD
        waves[line + "e"][on & (t < (clock + 1.483) * CLOCK)] = VDD
    return t, waves


def test_lines_in_order_give_no_error():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    assert bankreturn.line_errors(t, waves, VDD) == 0


def test_repeated_bank_is_an_error():
    t, waves = clocked_lines(["a0", "a0", "b0", "b1"])
    assert bankreturn.line_errors(t, waves, VDD) > 0


def test_order_starting_elsewhere_is_an_error():
    t, waves = clocked_lines(["b0", "a1", "b1", "a0"])
    assert bankreturn.line_errors(t, waves, VDD) > 0


def test_line_held_into_the_next_phase_is_counted_once():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    waves["a0"][(t > 1.4e-6) & (t < 1.8e-6)] = VDD
    assert bankreturn.line_errors(t, waves, VDD) == 1


def test_missing_line_fails():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    del waves["b1e"]
    with pytest.raises(detect.MeasureError):
        bankreturn.line_errors(t, waves, VDD)


def test_dead_lines_fail():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    for name in bankreturn.LINES:
        waves[name][:] = 0.0
    with pytest.raises(detect.MeasureError):
        bankreturn.line_errors(t, waves, VDD)


def test_lines_without_early_lines_are_read_alone():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    for name in bankreturn.EARLY:
        del waves[name]
    assert bankreturn.line_errors(t, waves, VDD, early=()) == 0


def test_early_line_out_of_order_is_an_error():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"])
    waves["a0e"], waves["b0e"] = waves["b0e"].copy(), waves["a0e"].copy()
    assert bankreturn.line_errors(t, waves, VDD) > 0


# whole measurement
def test_measure_reads_the_return_from_wrdata_columns():
    t, waves = clocked_lines(["a0", "b0", "a1", "b1"], clocks=30)
    start = bankreturn.measure_start()
    clock = np.floor((t - 0.52e-6) / CLOCK).astype(int)
    held = ring(32 / 34, count=40)
    y = np.where(clock >= 0, held[np.clip(clock, 0, 39)], 0.0)
    names = ["p1", "p2"] + bankreturn.LINES + bankreturn.EARLY
    data = np.empty((len(t), 2 + 2 * len(names)))
    data[:, 0], data[:, 1] = t, y
    for k, name in enumerate(names):
        data[:, 2 * k + 2], data[:, 2 * k + 3] = t, waves[name]
    mean, worst = bankreturn.measure("int3", data, VDD)
    assert start < 20e-6
    assert mean == pytest.approx(32 / 34, abs=1e-6)
    assert worst == pytest.approx(0.0, abs=1e-6)
