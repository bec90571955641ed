#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py   whole-macro transients: tone and quiet
# ----------------------------------------------------------------------------
"""Run the whole macro from enable for 260 us and print its figures.

    python3 benches/macro.py tone      tone at the worst sampling phase
    python3 benches/macro.py quiet     no tone, banks set to +-0.3 V at the start
    python3 benches/macro.py slowbias  bias start-up slowed to its limit, run to READY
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

# slowed bias start-up: 3.5 pF on the start-up node holds bias_ok back to
# about 10.5 us after enable at slow_cold, the budget's limit
SLOW_KICK_F    = 3.5e-12
SLOW_STOP      = T_ENABLE + 27e-6
SLOW_BIAS_MIN  = 9.5e-6

MAX_STEP  = 20e-9

# The ideal-op-amp run of the ladder puts the V3 samples on the peaks of a
# tone of phase 45 degrees, so a phase of 0 puts them at +-45 degrees, the
# worst case for a detector that samples four times per period.
TONE_PHASE_DEG = 0.0

LEVELS = ["spice/phase_gen.spice", "spice/branch.spice", "spice/bank.spice",
          "spice/integrator1.spice", "spice/integrator2.spice",
          "spice/integrator3.spice", "spice/filter.spice", "spice/naktone.spice"]
SEARCH_VIEW = "spice/search_cosim.spice"

BANK_NODES = ["vap", "van", "vbp", "vbn", "oap", "oan", "obp", "obn"]

# saved vectors and the names they are read back under
SIGNALS = [
    ("det", "v(det)"), ("ready", "v(ready)"), ("en", "v(en)"), ("clk", "v(clk)"),
    ("supply", "i(vsup)"), ("v3p", "v(xdut.v3p)"), ("v3n", "v(xdut.v3n)"),
    ("p1", "v(xdut.p1)"), ("p2", "v(xdut.p2)"),
    ("a0", "v(xdut.a0)"), ("b0", "v(xdut.b0)"), ("a1", "v(xdut.a1)"), ("b1", "v(xdut.b1)"),
    ("comp", "v(xdut.comp)"), ("cal", "v(xdut.cal)"),
    ("t0", "v(xdut.t0)"), ("t1", "v(xdut.t1)"), ("t2", "v(xdut.t2)"), ("t3", "v(xdut.t3)"),
    ("t4", "v(xdut.t4)"), ("bias_ok", "v(xdut.bias_ok)"),
    ("plate_p", "v(xdut.xfilter.xint3.xbank.oap)"), ("plate_n", "v(xdut.xfilter.xint3.xbank.oan)"),
]
SAVED = [vector for _, vector in SIGNALS]

# worst threshold of the comparator's own window, against which V3 must win
THRESHOLD_MAX_MV = 19.0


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
        "* The co-simulated logic cuts trtol to 1 for the whole deck. Runs with",
        "* the default of 7 stopped with a time step too small after 50 to 75 us.",
        ".options method=gear",
        "* Stack nodes inside the standard cells sit between two off transistors",
        "* in power-down, and at -40 C their leakage is too small for the operating",
        "* point. The OSDI models carry no gmin, so rshunt stands in for it.",
        ".options rshunt=1e12",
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
        "",
        ngspice.clock_ticks(stop_time(kind)),
    ]
    if kind == "quiet":
        lines += ["", "* banks pre-charged before enable"] + precharge_lines()
    if kind == "slowbias":
        lines += ["", "* bias start-up slowed to its limit",
                  "cslow xdut.xbias.kick 0 %g" % SLOW_KICK_F,
                  "* At the default reltol this run stopped at 18 us during calibration,",
                  "* likely as the offset bench did in the comparator's regeneration.",
                  "* This short run can afford the tighter tolerance.",
                  ".options reltol=1e-4"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save " + " ".join(SAVED),
        "tran %g %g" % (MAX_STEP, stop_time(kind)),
        "wrdata macro.txt " + " ".join(SAVED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(kind):
    return SLOW_STOP if kind == "slowbias" else T_STOP


def run(kind):
    root = os.getcwd()
    work = ngspice.environment("SIGNOFF_DIR")
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    vin_pp = float(os.environ.get("SIGNOFF_VIN_PP", "0.1"))
    ngspice.run(work, "macro", deck(kind, vdd, vin_pp, root))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    stop = stop_time(kind)
    print("cpu_s_per_us = %.2f" % ((cpu.ru_utime + cpu.ru_stime) / (stop * 1e6)))
    t, wave = load(work)
    if t[-1] < stop * 0.999:
        sys.exit("macro.py: the transient stopped at %g s" % t[-1])
    return t, wave, vdd, vin_pp


def load(work):
    """Saved waveforms of a run, by name, with the supply current positive."""
    data = np.loadtxt(os.path.join(work, "macro.txt"), ndmin=2)
    if data.shape[1] != 2 * len(SIGNALS):
        raise detect.MeasureError("macro.txt holds %d columns, not %d" % (data.shape[1], 2 * len(SIGNALS)))
    wave = {name: data[:, 2 * k + 1] for k, (name, _) in enumerate(SIGNALS)}
    wave["supply"] = -wave["supply"]
    wave["v3"] = wave["v3p"] - wave["v3n"]
    return data[:, 0], wave


def slow_start(t, wave, vdd):
    """bias_ok and READY after enable, for a run whose bias start was slowed."""
    level = 0.5 * vdd
    t_en = detect.first_rise(t, wave["en"], level)
    t_ok = detect.first_rise(t, wave["bias_ok"], level, after=t_en)
    if t_ok - t_en < SLOW_BIAS_MIN:
        raise detect.MeasureError("bias_ok rose %.2f us after enable, so the start-up was not "
                                  "slowed to its limit" % ((t_ok - t_en) * 1e6))
    t_ready = detect.first_rise(t, wave["ready"], level, after=t_ok)
    return [("bias_ok_us", (t_ok - t_en) * 1e6), ("cal_done_us", (t_ready - t_en) * 1e6)]


def figures(kind, t, wave, vdd, vin_pp):
    level = 0.5 * vdd
    t_en = detect.first_rise(t, wave["en"], level)
    if kind == "slowbias":
        search = detect.search_errors(t, wave["clk"], wave["cal"], wave["comp"],
                                      [wave["t%d" % bit] for bit in range(5)], level, t_en)
        print("search_bit_errors = %d" % search)
        if search:
            raise detect.MeasureError("the run's search bits are wrong")
        for name, value in slow_start(t, wave, vdd):
            print("%s = %.3f" % (name, value))
        return
    start, stop = t_en + T_WINDOW[0], t_en + T_WINDOW[1]

    # the run's own logic: bank lines in order, search bits as decided
    lines = {name: wave[name] for name in ("a0", "b0", "a1", "b1")}
    sequence = detect.line_sequence_errors(t, lines, wave["p2"], level, t_en + 5 * CLOCK, stop)
    search = detect.search_errors(t, wave["clk"], wave["cal"], wave["comp"],
                                  [wave["t%d" % bit] for bit in range(5)], level, t_en)
    print("bank_sequence_errors = %d" % sequence)
    print("search_bit_errors = %d" % search)
    if sequence or search:
        raise detect.MeasureError("the run's bank lines or search bits are wrong")

    # DET changes on falling clock edges and is read on the rising edge after
    read = detect.first_rise(t, wave["clk"], level, after=start)
    trips = detect.trips_per_period(t, wave["det"], vdd, start, stop, CLOCK, 1 / F_TONE, read=read)
    t_ready = detect.first_rise(t, wave["ready"], level, after=t_en)
    if kind == "quiet":
        plate = wave["plate_p"] - wave["plate_n"]
        print("precharge_mv = %.1f" % (detect.sample(t, plate, [t[0] + 1e-9])[0] * 1e3))
        print("plate_at_enable_mv = %.2f" % (detect.sample(t, plate, [t_en])[0] * 1e3))
        print("cal_done_us = %.3f" % ((t_ready - t_en) * 1e6))
        print("trips = %d" % trips.sum())
        return
    print("min_trips_per_period = %d" % trips.min())
    print("cal_done_us = %.3f" % ((t_ready - t_en) * 1e6))
    active = detect.mean(t, wave["supply"], start, stop)
    print("i_active_ua = %.3f" % (active * 1e6))

    # one burst of this run in every 1/DUTY bursts, power-down in between
    burst = detect.mean(t, wave["supply"], t_en, stop)
    asleep = detect.mean(t, wave["supply"], 0.2e-6, t_en - 0.1e-6)
    print("i_duty_ua = %.4f" % ((DUTY * burst + (1 - DUTY) * asleep) * 1e6))

    # V3 is held through p1, so read it once per clock in the middle of p1
    times = read + 0.25e-6 + np.arange(int(round((stop - start) / CLOCK))) * CLOCK
    samples = detect.sample(t, wave["v3"], times)
    amplitude = detect.tone_amplitude(samples, CLOCK, F_TONE)
    worst = amplitude * np.cos(np.pi / 4)
    print("v3_amplitude_mv = %.2f" % (amplitude * 1e3))
    print("v3_worst_mv = %.2f" % (worst * 1e3))
    print("v3_worst_margin_mv = %.2f" % (worst * 1e3 - THRESHOLD_MAX_MV))
    print("gain_tran_db = %.3f" % (20 * np.log10(amplitude / (vin_pp / 2))))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tone", "quiet", "slowbias"):
        sys.exit(__doc__)
    kind = sys.argv[1]

    # One whole-macro run takes about an hour of CPU time, so a sign-off run
    # simulates the macro at typ only. make corners sets NAKTONE_ALL_CORNERS.
    # The slowed-bias run stops at READY and runs at every corner it is given.
    corner = ngspice.environment("SIGNOFF_CORNER")
    if kind != "slowbias" and corner != "typ" and not os.environ.get("NAKTONE_ALL_CORNERS"):
        sys.exit("macro.py: whole-macro %s run not simulated at %s: it takes about an "
                 "hour of CPU time, so sign-off runs it at typ only (make corners runs "
                 "every corner)" % (kind, corner))
    try:
        figures(kind, *run(kind))
    except (detect.MeasureError, ngspice.SimulationError) as error:
        sys.exit("macro.py: %s" % error)


if __name__ == "__main__":
    main()
