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


def first_fall(t, v, level, after=0.0):
    """Time at which v first crosses level downwards after a given time."""
    t, v = _check(t, v)
    return first_rise(t, -v, -level, after)


def trips_per_period(t, det, vdd, start, stop, clock, period, read=None):
    """Trips in each tone period of [start, stop).

    DET is read once per clock, from `read` (the middle of the first clock
    by default), so that a trip on every clock counts every time even
    though DET then stays high.
    """
    if period <= 0 or clock <= 0 or stop <= start:
        raise MeasureError("window, clock and period must be positive")
    periods = int(round((stop - start) / period))
    if periods < 1 or abs(periods * period - (stop - start)) > 1e-3 * period:
        raise MeasureError("the window is not a whole number of tone periods")
    if read is None:
        read = start + 0.5 * clock
    if not start <= read < start + clock:
        raise MeasureError("the first reading lies outside the first clock")
    per_period = int(round(period / clock))
    times = read + np.arange(periods * per_period) * clock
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


def tone_amplitude(samples, clock, frequency):
    """Amplitude of one frequency in a record sampled once per clock."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 or not np.all(np.isfinite(samples)):
        raise MeasureError("too few samples or non-finite samples")
    cycles = samples.size * clock * frequency
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError("the record is not a whole number of tone periods")
    n = np.arange(samples.size)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * clock * n))
    out = 2 * abs(phasor) / samples.size
    if out <= 0:
        raise MeasureError("no tone in the output")
    return out


def tone_gain_db(samples, clock, frequency, amplitude):
    """Gain of a sampled output at one frequency against an input amplitude."""
    if amplitude <= 0:
        raise MeasureError("no input amplitude")
    return 20 * np.log10(tone_amplitude(samples, clock, frequency) / amplitude)


def line_sequence_errors(t, lines, p2, level, start, stop):
    """Bank-line faults in [start, stop).

    In the middle of every p2 exactly one line must be high, and the lines
    must take turns in the order given, each for one clock.
    """
    rises = np.flatnonzero((p2[1:] >= level) & (p2[:-1] < level)) + 1
    falls = np.flatnonzero((p2[1:] < level) & (p2[:-1] >= level)) + 1
    middles = [0.5 * (t[k] + t[falls[falls > k][0]]) for k in rises
               if (falls > k).any() and start <= t[k] < stop]
    if len(middles) < 4:
        raise MeasureError("fewer than four p2 pulses in the window")
    order = list(lines)
    high = np.array([[np.interp(at, t, lines[name]) > level for name in order] for at in middles])
    errors = int(np.sum(high.sum(axis=1) != 1))
    chosen = [order.index(order[row.argmax()]) for row in high if row.sum() == 1]
    errors += int(np.sum(np.diff(chosen) % len(order) != 1))
    return errors


def search_errors(t, clk, cal, comp, bits, level, after):
    """Trim bits that differ from the comparator's decision on their clock.

    The search sets bit k on the falling clock edge k+1 clocks before the
    edge that ends calibration, from the comparator's output just before.
    bits lists t0 to t4.
    """
    release = first_fall(t, cal, level, after)
    edges = np.flatnonzero((clk[1:] < level) & (clk[:-1] >= level)) + 1
    edges = t[edges][t[edges] <= release + 1e-9]
    if edges.size < len(bits) + 1:
        raise MeasureError("too few clock edges before calibration ends")
    last = edges[-1]
    if release - last > 50e-9:
        raise MeasureError("calibration does not end on a falling clock edge")
    settled = release + 0.25 * (edges[-1] - edges[-2])
    errors = 0
    for bit, wave in enumerate(bits):
        edge = edges[-2 - bit]
        decided = np.interp(edge - 20e-9, t, comp) > level
        kept = np.interp(settled, t, wave) > level
        errors += decided != kept
    return int(errors)
