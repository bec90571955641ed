# ----------------------------------------------------------------------------
# test_phase_view.py   timed view of the phase generator
# ----------------------------------------------------------------------------
import os

import numpy as np
import pytest

from benches import edges, phase_view
from benches.phase_view import ViewError

NS = 1e-9
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CHAIN = os.path.join(HERE, "cases", "view_chain.spice")


def ramp(time, at, rise, high=1.2, width=0.2 * NS):
    """Edge through high/2 at `at`, 0 to high in width (rise) or high to 0."""
    up = np.clip((time - at) / width + 0.5, 0.0, 1.0) * high
    return up if rise else high - up


# ---------------------------------------------------------------- netlist

def test_product_netlist_split():
    netlist = phase_view.Netlist(os.path.join(ROOT, "spice", "phase_gen.spice"))
    kept = {instance.name for instance in netlist.kept}
    assert len(kept) == 20 and {"Xdrv1", "Xlinea0", "Xlinea0e", "Xckc", "Xgclk"} <= kept
    assert len(netlist.logic) == 38
    assert {"hold1", "hold1_b", "vg_hold", "ckc_n", "gclk_int"} <= set(netlist.bridged)
    assert netlist.sensed == ["clk", "en"]
    assert [instance.name for instance, _, _ in netlist.copies] == ["Xearly1", "Xdrv1", "Xdrv1b", "Xdrv2"]
    assert len(netlist.dropped) == 7


def test_chain_split():
    netlist = phase_view.Netlist(CHAIN, "chain")
    assert [instance.name for instance in netlist.kept] == ["Xlast"]
    assert netlist.bridged == ["mid"] and netlist.sensed == ["in"]


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt chain in out vdd vss\nXone mid in vdd vss sg13g2_xor2_1\n"
                    "Xtwo out mid vdd vss sg13g2_inv_1\n.ends chain\n")
    with pytest.raises(ViewError, match="no logic view"):
        phase_view.Netlist(str(path), "chain")


def test_missing_subckt_fails():
    with pytest.raises(ViewError, match="no subcircuit"):
        phase_view.Netlist(CHAIN, "phase_gen")


# ---------------------------------------------------------------- delays

def chain_run():
    """in rises at 20 ns and falls at 60 ns, mid answers in 2 and 3 ns, out in 0.5 and 0.4 ns."""
    time = np.linspace(0, 100 * NS, 100001)
    early = time < 40 * NS
    waves = {"in":  np.where(early, ramp(time, 20 * NS, True), ramp(time, 60 * NS, False)),
             "mid": np.where(early, ramp(time, 22 * NS, False), ramp(time, 63 * NS, True)),
             "out": np.where(early, ramp(time, 22.5 * NS, True), ramp(time, 63.4 * NS, False))}
    return time, waves


def test_delays_known():
    netlist = phase_view.Netlist(CHAIN, "chain")
    delays, ramps = phase_view.measure(netlist, *chain_run(), 1.2, 0.0)
    # 20 to 80 % of a 0.2 ns full ramp takes 0.12 ns, so the full ramp is 0.2 ns
    assert ramps["mid"]["rise"] == pytest.approx(0.2 * NS, rel=1e-3)
    # the bridged net's digital event leads its crossing by half the ramp
    assert delays[("Xfirst", "Y", "fall")] == pytest.approx(1.9 * NS, rel=1e-3)
    assert delays[("Xfirst", "Y", "rise")] == pytest.approx(2.9 * NS, rel=1e-3)


def test_missing_waveform_fails():
    netlist = phase_view.Netlist(CHAIN, "chain")
    time, waves = chain_run()
    del waves["mid"]
    with pytest.raises(ViewError, match="mid"):
        phase_view.measure(netlist, time, waves, 1.2, 0.0)


def test_view_text():
    netlist = phase_view.Netlist(CHAIN, "chain")
    delays, ramps = phase_view.measure(netlist, *chain_run(), 1.2, 0.0)
    text = phase_view.write(netlist, delays, ramps)
    assert ".subckt chain in out vdd vss" in text
    assert "Xlast    out mid vdd vss      sg13g2_inv_4" in text
    assert "Xcap" not in text and "Xfirst" not in text
    assert "adrive_mid [mid_d] [mid] view_drive_mid" in text
    assert "rise_delay=2.9000e-09 fall_delay=1.9000e-09" in text


# ---------------------------------------------------------------- two views

def pulse(time, rise, fall):
    return ramp(time, rise * NS, True) - ramp(time, fall * NS, True)


def lines(shift_gap=0.0, shift_lead=0.0, shift_rise=0.0):
    """Phases and lines over two clocks; the shifts move p2's rise, p1's fall and p1's rise."""
    time = np.linspace(0, 2000 * NS, 200001)
    wave = {"p1e": sum(pulse(time, 1000 * k, 1000 * k + 480) for k in range(2)),
            "p1":  sum(pulse(time, 1000 * k + 3 + shift_rise, 1000 * k + 483 + shift_lead) for k in range(2)),
            "p2e": sum(pulse(time, 1000 * k + 500 + shift_gap, 1000 * k + 980) for k in range(2)),
            "p2":  sum(pulse(time, 1000 * k + 503 + shift_gap, 1000 * k + 983) for k in range(2)),
            "ckc": sum(pulse(time, 1000 * k + 60, 1000 * k + 470) for k in range(2)),
            "p1b": 1.2 - sum(pulse(time, 1000 * k + 2.9, 1000 * k + 482.9) for k in range(2)),
            "p2b": 1.2 - sum(pulse(time, 1000 * k + 502.9, 1000 * k + 982.9) for k in range(2)),
            "a0":  pulse(time, 490, 1486), "b0": ramp(time, 1490 * NS, True),
            "a0e": pulse(time, 492, 1482), "b0e": ramp(time, 1492 * NS, True)}
    for name in ("a1", "b1", "a1e", "b1e"):
        wave[name] = np.zeros_like(time)
    return time, wave


def test_views_agree():
    worst, pair, missing, sequence = edges.compare_views(lines(), lines(), 0.6, 0.0)
    assert worst == 0 and missing == 0 and sequence == 0


@pytest.mark.parametrize("gap, lead", [(0.3, 0.1), (0.1, 0.3)])
def test_views_worst_pair(gap, lead):
    worst, pair, _, _ = edges.compare_views(lines(), lines(gap, lead), 0.6, 0.0)
    assert worst == pytest.approx(0.3 * NS, abs=2e-12)
    assert pair == ("p2b_p2_rise" if gap > lead else "p1e_p1_fall")


def test_views_complement_order_flips():
    # p1 rises 0.1 ns after p1b falls in one view and 0.1 ns before in the
    # other: the pair is 0.2 ns apart, not a clock
    worst, pair, missing, _ = edges.compare_views(lines(), lines(shift_rise=-0.2), 0.6, 0.0)
    assert worst == pytest.approx(0.2 * NS, abs=2e-12)
    assert pair in ("p1b_p1_rise", "p1e_p1_rise") and missing == 0


def test_views_missing_line_fails():
    time, wave = lines()
    flat = dict(wave, ckc=np.zeros_like(time))
    with pytest.raises(edges.MeasureError):
        edges.compare_views((time, wave), (time, flat), 0.6, 0.0)
