# ----------------------------------------------------------------------------
# test_integrators.py   tests of the loop-decay fit
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import detect, integrators

CLOCK = 1e-6


def held_ring(tau, amplitude=0.04, stop=130e-6):
    """V3 held for each clock, two pole pairs beating near fs/4."""
    t = np.arange(0, stop, 10e-9)
    clock = np.floor(t / CLOCK)
    decay = amplitude * np.exp(-clock * CLOCK / tau)
    v3 = decay * (np.cos(0.513 * np.pi * clock + 0.3) + 0.6 * np.cos(0.487 * np.pi * clock))
    return np.column_stack([t, v3])


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# known answers
def test_decay_of_a_clean_ring(capsys):
    integrators.loop_figures(held_ring(66e-6))
    assert float(figures(capsys)["loop_tau_us"]) == pytest.approx(66.0, rel=1e-3)


# failure modes
def test_a_loop_that_does_not_ring_fails():
    with pytest.raises(detect.MeasureError):
        integrators.loop_figures(held_ring(66e-6, amplitude=1e-6))
