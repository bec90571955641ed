# ----------------------------------------------------------------------------
# test_integrators.py   tests of the loop-decay fit
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import detect, integrators

CLOCK = 1e-6


def held_ring(tau, amplitude=0.04, stop=130e-6):
    """V3 held for each clock, ringing at fs/4 with the given decay."""
    t = np.arange(0, stop, 10e-9)
    clock = np.floor(t / CLOCK)
    v3 = amplitude * np.exp(-clock * CLOCK / tau) * np.cos(np.pi / 2 * clock + 0.3)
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
