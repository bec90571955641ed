#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bankreturn.py   charged-bank return of integrator2 and integrator3
# ----------------------------------------------------------------------------
"""Each integrator alone with its real bias, phases and next-stage load.

The banks are reset while cal is high and then charged by a short burst of
a 250 kHz square wave. Once the inputs sit at VOCM again, every held sample
must return as y[n] = -y[n-2] / (1 + d). Integrator3 carries its 2-unit
termination (d = 2/32) and integrator2 none. A third run puts 2 mV in
series with one op-amp input of integrator2 and reads what the reset leaves
on the output while cal is still high.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import detect, edges, ngspice  # noqa: E402

LEVELS = ["spice/phase_gen.spice", "spice/branch.spice", "spice/bank.spice",
          "spice/integrator2.spice", "spice/integrator3.spice"]
CLOCK = 1e-6
T_ENABLE = 1e-6
T_RELEASE = 5e-6          # cal low: bias settled, banks reset
BURST = 4                 # clocks of square wave, two uses of each bank
X_DIFF = 0.4              # differential burst amplitude
CLOCKS = 10
FLOOR = 5e-3              # smallest held sample that a ratio may divide by

# ideal return of each integrator
EXPECTED = {"int2": 1.0, "int3": 32 / 34}

# bank lines in their order of use
LINES = ["a0", "b0", "a1", "b1"]
EARLY = ["a0e", "b0e", "a1e", "b1e"]

# bias, phases and clocks shared with the integrators bench
SETUP = """
.options method=gear
vsup   vdd  0 {vdd}
vbench vddb 0 {vdd}
vclk   clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
xbclk  clk  clks vddb 0 sg13g2_buf_4
ven    ens  0 pwl(0 0 {t_enable} 0 {t_enable_edge} {vdd})
xben   en   ens vddb 0 sg13g2_buf_1
vcal   cals 0 pwl(0 {cal_start} {t_release} {cal_start} {t_release_edge} 0)
xbcal  cal  cals vddb 0 sg13g2_buf_4
xical  calb cals vddb 0 sg13g2_inv_4
xbias  en ib1 ib2 ib3 vcmi vocm bias_ok vdd 0 bias
xphase clk en calb gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e ra rab rb rbb ckc vdd 0 phase_gen
* next-stage sampling branches on a held virtual ground
vload  vgl  0 0.35
"""

COMMON = SETUP + """
* burst through 1 kOhm around vocm, steps in the middle of p2
exp    zps  0 vocm 0 1
vzp    zpd  zps pwl({burst})
rzp    zpd  zp  1k
exn    zns  0 vocm 0 1
vzn    zns  znd pwl({burst})
rzn    znd  zn  1k
"""

INT2 = """
xint2  zp zn zp zn outp outn ib2 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e ra rab rb rbb cal calb en vdd 0 integrator2
* INT1 feedback and INT3 input branches, 4 units each
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
xld2   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
"""

INT3 = """
xint3  zp zn outp outn ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e ra rab rb rbb cal calb en vdd 0 integrator3
* INT2 feedback branch, 2 units, and the comparator at trim code 0
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=2
xcomp  outp outn vocm ckc cal 0 0 0 0 0 0 comp vdd 0 comparator
"""

# Integrator2 opened up, with 2 mV in series with the op-amp's vgp input.
# The reset must leave no more than this offset on the banks.
OFFSET = """
xamp   vgn vgp_amp outp outn ib2 vocm p1 p1b p2 p2b en vdd 0 ota
vos    vgp_amp vgp dc {offset}
xbank  vgp vgn outp outn vcmi vocm a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e ra rab rb rbb
+      cal calb vdd 0 bank units=32
xv1    vocm vocm vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=2
xv3    vocm vocm vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=2
cwvp   vgp  0 20f
cwvn   vgn  0 20f
cwop   outp 0 30f
cwon   outn 0 30f
* INT1 feedback and INT3 input branches, 4 units each
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
xld2   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
"""
OFFSET_MV = 2.0
RESIDUE_AFTER = 3e-6       # after enable, cal still high
RESIDUE_CLOCKS = 4

CONTROL = """
.control
set num_threads=1
set numdgt=12
save v(outp) v(outn) v(p1) v(p2) {lines} {saves}
tran 20n {t_stop}
wrdata {name}.txt v(outp)-v(outn) v(p1) v(p2) {lines} {columns}
.endc
.end
"""


def return_ratios(held, expected, floor=FLOOR):
    """Mean return |y[n]/y[n-2]| and worst error in percent of expected.

    The return must invert the sample, so a ratio of the wrong sign counts
    as its distance from -expected, which is about 200%.
    """
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 3 or not np.all(np.isfinite(held)):
        raise detect.MeasureError("too few or non-finite held samples")
    if expected <= 0:
        raise detect.MeasureError("expected return must be positive")
    if np.abs(held[:-2]).min() < floor:
        raise detect.MeasureError("a held sample is below %g V" % floor)
    ratio = -held[2:] / held[:-2]
    error = np.abs(ratio - expected) / expected * 100
    return float(np.abs(ratio).mean()), float(error.max())


def line_errors(t, waves, vdd):
    """Phases without exactly one bank line on, or lines out of order.

    waves maps p1, p2, the output lines and the early lines to their
    waveforms. The first line after power-down must be a0.
    """
    missing = [name for name in ["p1", "p2"] + LINES + EARLY if name not in waves]
    if missing:
        raise detect.MeasureError("no waveform for %s" % " ".join(missing))
    phases = {name: waves[name] for name in ("p1", "p2")}
    try:
        return sum(edges.bank_errors(t, {name: waves[name] for name in names}, phases,
                                     0.5 * vdd, names)
                   for names in (LINES, EARLY))
    except edges.MeasureError as error:
        raise detect.MeasureError(str(error)) from error


def held_samples(t, y, p2, vdd, start, clocks):
    """Output once per clock in the middle of p1, after the given time."""
    first = detect.first_rise(t, p2, 0.5 * vdd, after=start)
    return detect.sample(t, y, first + 0.75 * CLOCK + np.arange(clocks) * CLOCK)


def burst(start, clocks=BURST, half=X_DIFF / 2, edge=5e-9):
    """PWL points of a square wave at a quarter of the clock, then zero."""
    points, level = ["0 0"], 0.0
    for k in range(clocks + 1):
        step = start + k * CLOCK
        new = half * (1 if (k // 2) % 2 == 0 else -1) if k < clocks else 0.0
        points += ["%.9e %g" % (step, level), "%.9e %g" % (step + edge, new)]
        level = new
    return " ".join(points)


def measure_start():
    """Time after which the burst has left both banks."""
    return T_RELEASE + (BURST + 2) * CLOCK


def residue_mv(t, y, p2, vdd):
    """Largest held output while cal is high, from 3 us after enable."""
    held = held_samples(t, y, p2, vdd, T_ENABLE + RESIDUE_AFTER, RESIDUE_CLOCKS)
    return float(np.abs(held).max() * 1e3)


def deck(name, body, vdd, saves=(), t_stop=None):
    """Deck text and stop time. A run that stops early keeps cal high throughout."""
    root = os.getcwd()
    release = T_RELEASE if t_stop is None else t_stop + CLOCK
    t_stop = t_stop or measure_start() + (CLOCKS + 2) * CLOCK
    head = ["bank return, %s" % name,
            ".include %s" % ngspice.environment("SIGNOFF_HEADER"),
            ".include %s" % ngspice.environment("SIGNOFF_NETLIST")]
    head += [".include %s" % os.path.join(root, level) for level in LEVELS]
    text = (COMMON.format(vdd=vdd, cal_start=vdd, t_enable=T_ENABLE, t_enable_edge=T_ENABLE + 100e-12,
                          t_release=release, t_release_edge=release + 100e-12,
                          burst=burst(T_RELEASE + 0.75 * CLOCK))
            + body
            + CONTROL.format(name=name, t_stop=t_stop, saves=" ".join(saves),
                             columns=" ".join(saves),
                             lines=" ".join("v(%s)" % line for line in LINES + EARLY)))
    return "\n".join(head) + text, t_stop


def simulate(name, body, vdd, saves=(), t_stop=None):
    work = ngspice.environment("SIGNOFF_DIR")
    text, t_stop = deck(name, body, vdd, saves, t_stop)
    ngspice.run(work, name, text)
    data = np.loadtxt(os.path.join(work, name + ".txt"))
    if data.ndim != 2 or data[-1, 0] < t_stop * 0.999:
        raise ngspice.SimulationError("%s run stopped early" % name)
    return data


def main():
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    runs = [("int2", INT2, None), ("int3", INT3, None),
            ("offset", OFFSET.format(offset=OFFSET_MV * 1e-3),
             T_ENABLE + RESIDUE_AFTER + (RESIDUE_CLOCKS + 2) * CLOCK)]
    try:
        for name, body, t_stop in runs:
            data = simulate(name, body, vdd, t_stop=t_stop)
            t = data[:, 0]
            waves = {signal: data[:, 2 * k + 3]
                     for k, signal in enumerate(["p1", "p2"] + LINES + EARLY)}
            wrong = line_errors(t, waves, vdd)
            if wrong:
                raise detect.MeasureError("%s: %d bank-line errors" % (name, wrong))
            if name == "offset":
                print("reset_residue_mv = %.3f" % residue_mv(t, data[:, 1], waves["p2"], vdd))
                continue
            held = held_samples(t, data[:, 1], waves["p2"], vdd, measure_start(), CLOCKS)
            mean, worst = return_ratios(held, EXPECTED[name])
            print("%s_return = %.5f" % (name, mean))
            print("%s_return_worst_pct = %.3f" % (name, worst))
    except (detect.MeasureError, ngspice.SimulationError) as error:
        sys.exit("bankreturn.py: %s" % error)


if __name__ == "__main__":
    main()
