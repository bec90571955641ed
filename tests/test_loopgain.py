# ----------------------------------------------------------------------------
# test_loopgain.py   tests of the tone DFT and phase-margin extraction
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import loopgain

TONES = np.array([0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5, 5.5, 6, 7, 8, 10, 12, 15, 20]) * 1e6
START = 1e-6
WINDOW = 2e-6


def two_pole(freqs, gain, first, second):
    return gain / ((1 + 1j * freqs / first) * (1 + 1j * freqs / second))


def exact_margin(gain, first, second):
    """Crossover and margin of the two-pole loop by bisection on |T| = 1."""
    low, high = first, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    unity = np.sqrt(low * high)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def waveform(phasors, freqs, time):
    """Sum of tones with the given complex amplitudes, referred to START."""
    total = np.zeros_like(time)
    for amplitude, frequency in zip(phasors, freqs):
        total += np.real(amplitude * np.exp(2j * np.pi * frequency * (time - START)))
    return 0.35 + total


def ragged_time(stop, seed=1):
    """Uneven time points, as a simulator writes them."""
    steps = np.random.default_rng(seed).uniform(0.1e-9, 0.5e-9, int(stop / 0.25e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# ---------------------------------------------------------------- tone_phasors
def test_phasors_recover_known_tones():
    time = ragged_time(START + WINDOW + 0.1e-6)
    amplitudes = 1e-3 * (1 + np.arange(TONES.size)) * np.exp(1j * np.linspace(-3, 3, TONES.size))
    signal = waveform(amplitudes, TONES, time)
    measured = loopgain.tone_phasors(time, signal, TONES, START, START + WINDOW)
    assert np.allclose(measured, amplitudes, rtol=1e-3, atol=0)


def test_phasors_keep_sign_and_delay():
    time = ragged_time(START + WINDOW + 0.1e-6)
    frequency = np.array([2e6])
    signal = -np.sin(2 * np.pi * frequency[0] * (time - START - 20e-9))
    measured = loopgain.tone_phasors(time, signal, frequency, START, START + WINDOW)[0]
    assert abs(measured) == pytest.approx(1.0, rel=1e-3)
    # -sin(x) is cos(x + 90 deg), and 20 ns at 2 MHz is 14.4 deg of lag
    assert np.degrees(np.angle(measured)) == pytest.approx(90 - 14.4, abs=0.2)


@pytest.mark.parametrize("case", ["length", "nan", "partial", "outside", "backwards"])
def test_phasors_reject_bad_input(case):
    time = ragged_time(START + WINDOW + 0.1e-6)
    signal = np.sin(2 * np.pi * 1e6 * time)
    start, stop = START, START + WINDOW
    if case == "length":
        signal = signal[:-1]
    elif case == "nan":
        signal[100] = np.nan
    elif case == "partial":
        stop = START + 1.3e-6
    elif case == "outside":
        stop = time[-1] + 1e-6
    elif case == "backwards":
        time = time[::-1]
    with pytest.raises(ValueError):
        loopgain.tone_phasors(time, signal, np.array([1e6, 2e6]), start, stop)


# ---------------------------------------------------------------- middlebrook
def test_middlebrook_removes_loading():
    gain = two_pole(TONES, 3000, 5e3, 20e6)
    ratio = 0.08 * np.exp(1j * 0.3) * np.ones_like(gain)
    voltage = gain + ratio
    current = (gain + 1) / ratio
    assert np.allclose(loopgain.middlebrook(voltage, current), gain / (1 + ratio))


# ---------------------------------------------------------------- crossover
@pytest.mark.parametrize("second", [8e6, 20e6, 60e6])
def test_crossover_of_two_pole_loop(second):
    gain, first = 2000, 2e3
    unity, margin = loopgain.crossover(TONES, two_pole(TONES, gain, first, second))
    expected_unity, expected_margin = exact_margin(gain, first, second)
    assert unity == pytest.approx(expected_unity, rel=0.03)
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_crossover_through_injection_waveforms():
    gain, first, second = 2000, 2e3, 12e6
    loop = two_pole(TONES, gain, first, second)
    ratio = 0.1
    voltage_ratio = loop * (1 + ratio) + ratio
    current_ratio = (loop * (1 + ratio) + 1) / ratio

    time = ragged_time(START + WINDOW + 0.1e-6, seed=2)
    drive = 2e-3 * np.exp(-1j * np.pi * np.arange(TONES.size) ** 2 / TONES.size)
    forward = waveform(drive / (1 + voltage_ratio), TONES, time)
    back = waveform(-voltage_ratio * drive / (1 + voltage_ratio), TONES, time)
    into = waveform(drive / (1 + current_ratio), TONES, time)
    returned = waveform(-current_ratio * drive / (1 + current_ratio), TONES, time)

    def phasors(signal):
        return loopgain.tone_phasors(time, signal, TONES, START, START + WINDOW)

    measured = loopgain.middlebrook(-phasors(back) / phasors(forward),
                                    -phasors(returned) / phasors(into))
    unity, margin = loopgain.crossover(TONES, measured)
    expected_unity, expected_margin = exact_margin(gain, first, second)
    assert unity == pytest.approx(expected_unity, rel=0.03)
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_crossover_rejects_inverted_sign():
    loop = two_pole(TONES, 2000, 2e3, 20e6)
    with pytest.raises(ValueError, match="sign"):
        loopgain.crossover(TONES, -loop)


def test_crossover_rejects_missing_crossing():
    with pytest.raises(ValueError, match="below one"):
        loopgain.crossover(TONES, two_pole(TONES, 0.5, 1e3, 20e6))
    with pytest.raises(ValueError, match="never falls"):
        loopgain.crossover(TONES, two_pole(TONES, 1e6, 1e3, 1e9))


@pytest.mark.parametrize("case", ["nan", "length", "order"])
def test_crossover_rejects_bad_input(case):
    freqs = TONES.copy()
    loop = two_pole(TONES, 2000, 2e3, 20e6)
    if case == "nan":
        loop[3] = np.nan
    elif case == "length":
        loop = loop[:-1]
    elif case == "order":
        freqs = freqs[::-1]
    with pytest.raises(ValueError):
        loopgain.crossover(freqs, loop)
