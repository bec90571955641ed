# ----------------------------------------------------------------------------
# detect.py   trip counting, timing and current figures
# ----------------------------------------------------------------------------
"""Figures of the whole-macro transients, taken from sampled waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    """A waveform does not support the figure asked of it."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value vectors are empty or differ in length")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise MeasureError("waveform holds non-finite values or time runs backwards")
    return t, v


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t, v = _check(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample times fall outside the waveform")
    return np.interp(times, t, v)


def first_rise(t, v, level, after=0.0):
    """Time at which v first crosses level upwards after a given time."""
    t, v = _check(t, v)
    keep = t >= after
    t, v = t[keep], v[keep]
    above = v >= level
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if index.size == 0:
        raise MeasureError("no rising crossing of %g" % level)
    k = index[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def trips_per_period(t, det, vdd, start, stop, clock, period):
    """Trips in each tone period of [start, stop).

    DET is read once per clock, in the middle of each clock, so that a trip
    on every clock counts every time even though DET then stays high.
    """
    if period <= 0 or clock <= 0 or stop <= start:
        raise MeasureError("window, clock and period must be positive")
    periods = int(round((stop - start) / period))
    if periods < 1 or abs(periods * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("the window is not a whole number of tone periods")
    per_period = int(round(period / clock))
    times = start + (np.arange(periods * per_period) + 0.5) * clock
    high = sample(t, det, times) > 0.5 * vdd
    return high.reshape(periods, per_period).sum(axis=1)


def mean(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = _check(t, v)
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError("averaging window falls outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return np.trapezoid(values, grid) / (stop - start)


def tone_gain_db(samples, clock, frequency, amplitude):
    """Gain of a sampled output at one frequency against an input amplitude."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 or amplitude <= 0:
        raise MeasureError("too few samples or no input amplitude")
    cycles = samples.size * clock * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError("the record is not a whole number of tone periods")
    n = np.arange(samples.size)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * clock * n))
    out = 2 * abs(phasor) / samples.size
    if out <= 0:
        raise MeasureError("no tone in the output")
    return 20 * np.log10(out / amplitude)
