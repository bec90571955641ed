#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py   whole-macro transients: tone and quiet
# ----------------------------------------------------------------------------
"""Run the whole macro from enable for 260 us and print its figures.

    python3 benches/macro.py tone     tone at the worst sampling phase
    python3 benches/macro.py quiet    no tone, banks pre-charged to +-0.3 V
"""

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import detect, ngspice  # noqa: E402

# ---------------------------------------------------------------- timing
T_ENABLE  = 2e-6        # enable after a short power-down with CLK running
T_WINDOW  = (200e-6, 260e-6)
CLOCK     = 1e-6
F_TONE    = 250e3
T_STOP    = T_ENABLE + T_WINDOW[1] + 0.5e-6
DUTY      = 0.01

MAX_STEP  = 50e-9

# The ideal-op-amp run of the ladder puts the V3 samples on the peaks of a
# tone of phase 45 degrees, so a phase of 0 puts them at +-45 degrees, the
# worst case for a detector that samples four times per period.
TONE_PHASE_DEG = 0.0

LEVELS = ["spice/phase_gen.spice", "spice/branch.spice", "spice/bank.spice",
          "spice/integrator1.spice", "spice/integrator2.spice",
          "spice/integrator3.spice", "spice/filter.spice", "spice/naktone.spice"]
SEARCH_VIEW = "spice/search_cosim.spice"

BANK_NODES = ["vap", "van", "vbp", "vbn", "oap", "oan", "obp", "obn"]


def precharge_lines():
    """.ic lines that put +-0.3 V across every bank half before enable."""
    lines = []
    for integrator in (1, 2, 3):
        prefix = "xdut.xfilter.xint%d.xbank" % integrator
        for bank in ("a", "b"):
            for side, sign in (("p", 1), ("n", -1)):
                # output plate above the virtual-ground plate on one half,
                # below it on the other: a differential 0.6 V per bank
                lines.append(".ic v(%s.v%s%s)=0.3 v(%s.o%s%s)=%.2f"
                             % (prefix, bank, side, prefix, bank, side, 0.3 + 0.3 * sign))
    return lines


def deck(kind, vdd, vin_pp, root):
    header = ngspice.environment("SIGNOFF_HEADER")
    netlist = ngspice.environment("SIGNOFF_NETLIST")
    amplitude = vin_pp / 4 if kind == "tone" else 0.0
    lines = [
        "naktone whole macro, %s" % kind,
        ".include %s" % header,
        ".include %s" % netlist,
    ]
    # the co-simulation view names its compiled RTL under $ROOT
    with open(os.path.join(root, SEARCH_VIEW)) as handle:
        lines += [handle.read().replace("$ROOT", root)]
    lines += [".include %s" % os.path.join(root, level) for level in LEVELS]
    lines += [
        ".options method=gear",
        "",
        "* supplies: the macro alone on vsup",
        "vsup  vdd   0 %g" % vdd,
        "vbench vddb 0 %g" % vdd,
        "",
        "* clock and enable through real buffers",
        "vclk  clks  0 pulse(0 %g 0 1n 1n 499n 1u)" % vdd,
        "xbclk clk   clks vddb 0 sg13g2_buf_4",
        "ven   ens   0 pwl(0 0 %g 0 %g %g)" % (T_ENABLE, T_ENABLE + 100e-12, vdd),
        "xben  en    ens  vddb 0 sg13g2_buf_1",
        "",
        "* differential tone at 0.6 V common mode through 1 kOhm",
        "vinp  sp    0 sin(0.6 %g %g 0 0 %g)" % (amplitude, F_TONE, TONE_PHASE_DEG),
        "vinn  sn    0 sin(0.6 %g %g 0 0 %g)" % (-amplitude, F_TONE, TONE_PHASE_DEG),
        "rinp  sp    inp 1k",
        "rinn  sn    inn 1k",
        "",
        "xdut vdd 0 clk en inp inn det ready naktone",
        "cdet  det   0 10f",
        "cready ready 0 10f",
    ]
    if kind == "quiet":
        lines += ["", "* banks pre-charged before enable"] + precharge_lines()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "* The co-simulated logic would cut trtol to 1 for the whole deck.",
        "set xtrtol=7",
        "save v(det) v(ready) v(en) v(clk) i(vsup) v(xdut.v3p) v(xdut.v3n)",
        "tran %g %g" % (MAX_STEP, T_STOP),
        "wrdata macro.txt v(det) v(ready) v(en) v(clk) i(vsup) v(xdut.v3p) v(xdut.v3n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(kind):
    root = os.getcwd()
    work = ngspice.environment("SIGNOFF_DIR")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    vin_pp = float(os.environ.get("SIGNOFF_VIN_PP", "0.1"))
    ngspice.run(work, "macro", deck(kind, vdd, vin_pp, root))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s_per_us = %.2f" % ((cpu.ru_utime + cpu.ru_stime) / (T_STOP * 1e6)))
    t, det, ready, en, supply, v3 = load(work)
    if t[-1] < T_STOP * 0.999:
        sys.exit("macro.py: the transient stopped at %g s" % t[-1])
    return t, det, ready, en, supply, v3, vdd, vin_pp


def load(work):
    """Time, DET, READY, EN, supply current and differential V3 of a run."""
    data = np.loadtxt(os.path.join(work, "macro.txt"))
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], -data[:, 9], data[:, 11] - data[:, 13]


def figures(kind, t, det, ready, en, supply, v3, vdd, vin_pp):
    t_en = detect.first_rise(t, en, 0.5 * vdd)
    start, stop = t_en + T_WINDOW[0], t_en + T_WINDOW[1]
    trips = detect.trips_per_period(t, det, vdd, start, stop, CLOCK, 1 / F_TONE)
    if kind == "quiet":
        print("trips = %d" % trips.sum())
        return
    print("min_trips_per_period = %d" % trips.min())
    t_ready = detect.first_rise(t, ready, 0.5 * vdd, after=t_en)
    print("cal_done_us = %.3f" % ((t_ready - t_en) * 1e6))
    active = detect.mean(t, supply, start, stop)
    print("i_active_ua = %.3f" % (active * 1e6))

    # one burst of this run in every 1/DUTY bursts, power-down in between
    burst = detect.mean(t, supply, t_en, stop)
    asleep = detect.mean(t, supply, 0.2e-6, t_en - 0.1e-6)
    print("i_duty_ua = %.4f" % ((DUTY * burst + (1 - DUTY) * asleep) * 1e6))

    # V3 is held through p1, so read it once per clock in the middle of p1
    samples = detect.sample(t, v3, start + 0.3e-6 + np.arange(int(round((stop - start) / CLOCK))) * CLOCK)
    print("gain_tran_db = %.3f" % detect.tone_gain_db(samples, CLOCK, F_TONE, vin_pp / 2))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tone", "quiet"):
        sys.exit(__doc__)
    kind = sys.argv[1]

    # One whole-macro run takes about an hour of CPU time, so a sign-off run
    # simulates the macro at typ only. make corners sets NAKTONE_ALL_CORNERS.
    corner = ngspice.environment("SIGNOFF_CORNER")
    if corner != "typ" and not os.environ.get("NAKTONE_ALL_CORNERS"):
        sys.exit("macro.py: whole-macro %s run not simulated at %s: it takes about an "
                 "hour of CPU time, so sign-off runs it at typ only (make corners runs "
                 "every corner)" % (kind, corner))
    try:
        figures(kind, *run(kind))
    except (detect.MeasureError, ngspice.SimulationError) as error:
        sys.exit("macro.py: %s" % error)


if __name__ == "__main__":
    main()
