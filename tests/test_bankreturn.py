# ----------------------------------------------------------------------------
# test_bankreturn.py   tests of the charged-bank return figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import bankreturn, detect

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
    points = np.array(bankreturn.burst(0.75e-6, clocks=8, half=0.2).split(), dtype=float)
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
