# ----------------------------------------------------------------------------
# loopgain.py   return ratio and phase margin from injected tones
# ----------------------------------------------------------------------------
import numpy as np

SAMPLES_PER_PERIOD = 64


def tone_phasors(time, signal, freqs, start, stop):
    """Complex amplitude of each tone in signal over [start, stop)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    freqs = np.asarray(freqs, dtype=float)

    # input checks
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if freqs.size == 0 or np.any(freqs <= 0):
        raise ValueError("tone frequencies must be positive")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError("window lies outside the waveform")

    # every tone must fit the window a whole number of times
    periods = freqs * (stop - start)
    if np.any(np.abs(periods - np.round(periods)) > 1e-6 * np.maximum(periods, 1)):
        raise ValueError("window is not a whole number of periods of every tone")

    # uniform resampling and single-bin DFT
    count = int(np.ceil(SAMPLES_PER_PERIOD * freqs.max() * (stop - start)))
    grid = start + (stop - start) * np.arange(count) / count
    values = np.interp(grid, time, signal)
    values = values - values.mean()
    kernel = np.exp(-2j * np.pi * np.outer(freqs, grid - start))
    return 2.0 * kernel @ values / count


def middlebrook(voltage_ratio, current_ratio):
    """Exact return ratio from the voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def crossover(freqs, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a return ratio."""
    freqs = np.asarray(freqs, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != loop.shape or freqs.size < 2:
        raise ValueError("freqs and loop must be 1-D arrays of equal length")
    if not np.all(np.isfinite(loop)) or np.any(np.diff(freqs) <= 0):
        raise ValueError("loop must be finite and freqs must increase")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A negative-feedback loop lags between 0 and 180 deg above its
    # dominant pole. A lead at the lowest tone means an inverted sign.
    if not -180.0 < phase[0] < 0.0:
        raise ValueError(f"loop phase {phase[0]:.1f} deg at the lowest tone, sign inverted")
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below one at the lowest tone")

    # first fall through unity, interpolated on log axes
    falls = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if falls.size == 0:
        raise ValueError("loop gain never falls through one")
    k = falls[0]
    x = np.log(freqs[k:k + 2])
    y = np.log(magnitude[k:k + 2])
    fraction = y[0] / (y[0] - y[1])
    unity = float(np.exp(x[0] + fraction * (x[1] - x[0])))
    margin = float(180.0 + phase[k] + fraction * (phase[k + 1] - phase[k]))
    return unity, margin
