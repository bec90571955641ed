# ----------------------------------------------------------------------------
# test_macro.py   slowed-bias figures and capture loads of the whole-macro bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import macro, ngspice
from benches.detect import MeasureError

US = 1e-6


def steps(time, at):
    return 1.08 * (time >= at)


def waves(time, ok_at, ready_at):
    return {"en": steps(time, 2 * US), "bias_ok": steps(time, ok_at), "ready": steps(time, ready_at)}


def test_slow_start_known():
    time = np.linspace(0, 30 * US, 30001)
    values = dict(macro.slow_start(time, waves(time, 12.5 * US, 19.0 * US), 1.08))
    assert values["bias_ok_us"] == pytest.approx(10.5, abs=0.002)
    assert values["cal_done_us"] == pytest.approx(17.0, abs=0.002)


def test_slow_start_early_bias_fails():
    time = np.linspace(0, 30 * US, 30001)
    with pytest.raises(MeasureError, match="not slowed"):
        macro.slow_start(time, waves(time, 6.0 * US, 15.0 * US), 1.08)


def test_slow_start_without_ready_fails():
    time = np.linspace(0, 30 * US, 30001)
    with pytest.raises(MeasureError):
        macro.slow_start(time, waves(time, 12.5 * US, 40.0 * US), 1.08)


def test_phase_loads_from_phases_deck():
    loads = macro.phase_loads(".")
    assert ["Cp1", "p1", "0", "250f"] in loads and len(loads) == 20


def test_phase_loads_garbled_deck_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "phases.sp").write_text("Cp1 p1 vdd 250f\n")
    with pytest.raises(ngspice.SimulationError):
        macro.phase_loads(str(tmp_path))
