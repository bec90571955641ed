#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bankreturn.py   charged-bank return of integrator2 and integrator3
# ----------------------------------------------------------------------------
"""Each integrator alone with its real bias, phases and next-stage load.

The banks are reset while cal is high and then charged by a short burst of
a 250 kHz square wave. Once the inputs sit at VOCM again, every held sample
must return as y[n] = -y[n-2] / (1 + d). Integrator3 carries its 2-unit
termination (d = 2/32) and integrator2 none.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import detect, edges, integrators, ngspice  # noqa: E402

LEVELS = ["spice/phase_gen.spice", "spice/branch.spice", "spice/bank.spice",
          "spice/integrator2.spice", "spice/integrator3.spice"]
CLOCK = 1e-6
T_ENABLE = 1e-6
T_RELEASE = 5e-6          # cal low: bias settled, banks reset
CLOCKS = 10
FLOOR = 5e-3              # smallest held sample that a ratio may divide by

# ideal return of each integrator
EXPECTED = {"int2": 1.0, "int3": 32 / 34}

# bank lines in their order of use
LINES = ["a0", "b0", "a1", "b1"]
EARLY = ["a0e", "b0e", "a1e", "b1e"]

# The options and the time-step guard are the integrators bench's, because
# at the default trtol the first clock edge stopped with a time step too
# small on clk.
COMMON = integrators.OPTIONS + integrators.SETUP + integrators.BURST_SOURCE + """
* next-stage branches on a held virtual ground
vload  vgl  0 0.35
"""

INT2 = """
xint2  zp zn zp zn outp outn ib2 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd 0 integrator2
* INT1 feedback and INT3 input branches, 4 units each
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
xld2   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
"""

INT3 = """
xint3  zp zn outp outn ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd 0 integrator3
* INT2 feedback branch, 2 units, and the comparator at trim code 0
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=2
xcomp  outp outn vocm ckc cal 0 0 0 0 0 0 en comp vdd 0 comparator
"""

CONTROL = """
.control
set num_threads=1
save v(outp) v(outn) v(p1) v(p2) {lines}
tran 20n {t_stop}
wrdata {name}.txt v(outp)-v(outn) v(p1) v(p2) {lines}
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


def line_errors(t, waves, vdd, early=EARLY):
    """Phases without exactly one bank line on, or lines out of order.

    waves maps p1, p2, the bank lines and the early lines to their
    waveforms. The first line after power-down must be a0.
    """
    missing = [name for name in ["p1", "p2"] + LINES + list(early) if name not in waves]
    if missing:
        raise detect.MeasureError("no waveform for %s" % " ".join(missing))
    phases = {name: waves[name] for name in ("p1", "p2")}
    groups = [LINES] + ([list(early)] if early else [])
    try:
        return sum(edges.bank_errors(t, {name: waves[name] for name in names}, phases,
                                     0.5 * vdd, names)
                   for names in groups)
    except edges.MeasureError as error:
        raise detect.MeasureError(str(error)) from error


def held_samples(t, y, p2, vdd, start, clocks):
    """Output once per clock in the middle of p1, after the given time."""
    first = detect.first_rise(t, p2, 0.5 * vdd, after=start)
    return detect.sample(t, y, first + 0.75 * CLOCK + np.arange(clocks) * CLOCK)


def measure_start():
    """Time after which the burst has left both banks."""
    return T_RELEASE + (integrators.BURST + 2) * CLOCK


def deck(name, body, vdd, early=EARLY):
    root = os.getcwd()
    t_stop = measure_start() + (CLOCKS + 2) * CLOCK
    head = ["bank return, %s" % name,
            ".include %s" % ngspice.environment("SIGNOFF_HEADER"),
            ".include %s" % ngspice.environment("SIGNOFF_NETLIST")]
    head += [".include %s" % os.path.join(root, level) for level in LEVELS]
    text = (COMMON.format(vdd=vdd, t_enable=T_ENABLE, t_enable_edge=T_ENABLE + 100e-12,
                          t_release=T_RELEASE, t_release_edge=T_RELEASE + 100e-12,
                          burst=integrators.burst(T_RELEASE + 0.75 * CLOCK))
            + body
            + ngspice.clock_ticks(t_stop)
            + CONTROL.format(name=name, t_stop=t_stop,
                             lines=" ".join("v(%s)" % line for line in LINES + list(early))))
    return "\n".join(head) + text, t_stop


def simulate(name, body, vdd, early=EARLY):
    work = ngspice.environment("SIGNOFF_DIR")
    text, t_stop = deck(name, body, vdd, early)
    ngspice.run(work, name, text)
    data = np.loadtxt(os.path.join(work, name + ".txt"))
    if data.ndim != 2 or data[-1, 0] < t_stop * 0.999:
        raise ngspice.SimulationError("%s run stopped early" % name)
    return data


def measure(name, data, vdd, early=EARLY):
    """Mean return and worst error of one run, after its bank-line check."""
    t = data[:, 0]
    names = ["p1", "p2"] + LINES + list(early)
    waves = {signal: data[:, 2 * k + 3] for k, signal in enumerate(names)}
    wrong = line_errors(t, waves, vdd, early)
    if wrong:
        raise detect.MeasureError("%s: %d bank-line errors" % (name, wrong))
    held = held_samples(t, data[:, 1], waves["p2"], vdd, measure_start(), CLOCKS)
    return return_ratios(held, EXPECTED[name])


def main():
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    try:
        for name, body in (("int2", INT2), ("int3", INT3)):
            mean, worst = measure(name, simulate(name, body, vdd), vdd)
            print("%s_return = %.5f" % (name, mean))
            print("%s_return_worst_pct = %.3f" % (name, worst))
    except (detect.MeasureError, ngspice.SimulationError) as error:
        sys.exit("bankreturn.py: %s" % error)


if __name__ == "__main__":
    main()
