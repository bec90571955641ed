#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# integrators.py   settling, virtual ground and loop decay
# ----------------------------------------------------------------------------
"""Two transients of the integrators with the real bias and phases.

The first drives integrator2 alone with a constant input over three pol
periods. The virtual-ground common mode must return to VCMI after every
bank reconnection, and the step must have settled at the end of p2. The
second joins integrator2 and integrator3, rings them with a short burst
into integrator2 once cal is low, and fits the decay of the ring. The
return of a charged bank alone is the bank-return bench's figure.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import detect, ngspice  # noqa: E402

LEVELS = ["spice/phase_gen.spice", "spice/branch.spice", "spice/bank.spice",
          "spice/integrator2.spice", "spice/integrator3.spice"]
T_ENABLE = 1e-6
T_RELEASE = 8e-6          # cal low: bias settled, banks reset
X_DIFF = 0.4              # first run's input, and the loop burst
K_NOMINAL = 2 / 32
LOOP_RADIUS = 0.98495812  # INT2-INT3 loop, from the difference equations
CLOCK = 1e-6
BURST = 4                 # clocks of square wave, two uses of each bank
LOOP_FIT = 20e-6          # first held sample of the decay fit
LOOP_CLOCKS = 40          # held samples in the fit
RING_FLOOR = 5e-3         # smallest ring amplitude at the start of the fit

# Runs at the default trtol of 7 stopped with a time step too small at the
# p2 edge after 20 to 95 us, as the whole-macro runs did. The stack nodes of
# the standard cells float in power-down at -40 C, and the OSDI models carry
# no gmin, so a 1 TOhm rshunt stands in for it, as in the whole-macro deck.
OPTIONS = """
.options method=gear trtol=1 rshunt=1e12
"""

# supplies, clock, enable, cal, bias and phases, shared with the bank-return bench
SETUP = """vsup   vdd  0 {vdd}
vbench vddb 0 {vdd}
vclk   clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
xbclk  clk  clks vddb 0 sg13g2_buf_4
ven    ens  0 pwl(0 0 {t_enable} 0 {t_enable_edge} {vdd})
xben   en   ens vddb 0 sg13g2_buf_1
vcal   cals 0 pwl(0 {vdd} {t_release} {vdd} {t_release_edge} 0)
xbcal  cal  cals vddb 0 sg13g2_buf_4
xical  calb cals vddb 0 sg13g2_inv_4
vcmin  cms  0 0.6
rcmp   cms  cmp 1k
rcmn   cms  cmn 1k
xbias  en cmp cmn ib1 ib2 ib3 vcmi vocm bias_ok vdd 0 bias
xphase clk en gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b
+      a0e a1e b0e b1e ckc vdd 0 phase_gen
"""

COMMON = OPTIONS + SETUP + """
* next-stage sampling branches on a held virtual ground
vload  vgl  0 0.35
"""

BANK_RUN = """
* constant input through 1 kOhm, V3 input at vocm
exp    xps  0 vocm 0 1
vxp    xpd  xps {half}
rxp    xpd  xp 1k
exn    xns  0 vocm 0 1
vxn    xns  xnd {half}
rxn    xnd  xn 1k
rzp    vocm zp 1k
rzn    vocm zn 1k
xint   xp xn zp zn outp outn ib2 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd 0 integrator2
xld1   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
xld2   outp outn vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
.control
set num_threads=1
save v(outp) v(outn) v(xint.vgp) v(xint.vgn) v(vcmi) v(p2) v(en)
tran 20n {t_stop}
wrdata bank.txt v(outp)-v(outn) (v(xint.vgp)+v(xint.vgn))/2-v(vcmi) v(p2) v(en)
.endc
.end
"""

# burst through 1 kOhm around vocm, shared with the bank-return bench
BURST_SOURCE = """
exp    zps  0 vocm 0 1
vzp    zpd  zps pwl({burst})
rzp    zpd  zp  1k
exn    zns  0 vocm 0 1
vzn    zns  znd pwl({burst})
rzn    znd  zn  1k
"""

LOOP_RUN = BURST_SOURCE + """
* INT2 and INT3 in a loop, burst into the V1 input
xint2  zp zn v3p v3n i2p i2n ib2 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd 0 integrator2
xint3  i2p i2n v3p v3n ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+      a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd 0 integrator3
xld1   i2p i2n vgl vgl vcmi vocm p1 p1b p2 p2b p1e p2e vdd 0 branch units=4
.control
set num_threads=1
save v(v3p) v(v3n) v(en)
tran 20n {t_stop}
wrdata loop.txt v(v3p)-v(v3n) v(en)
.endc
.end
"""


def burst(start, clocks=BURST, half=X_DIFF / 2, edge=5e-9):
    """PWL points of a square wave at a quarter of the clock, then zero."""
    points, level = ["0 0"], 0.0
    for k in range(clocks + 1):
        step = start + k * CLOCK
        new = half * (1 if (k // 2) % 2 == 0 else -1) if k < clocks else 0.0
        points += ["%.9e %g" % (step, level), "%.9e %g" % (step + edge, new)]
        level = new
    return " ".join(points)


def simulate(name, body, **values):
    root, work = os.getcwd(), ngspice.environment("SIGNOFF_DIR")
    head = ["integrators, %s run" % name,
            ".include %s" % ngspice.environment("SIGNOFF_HEADER"),
            ".include %s" % ngspice.environment("SIGNOFF_NETLIST")]
    head += [".include %s" % os.path.join(root, level) for level in LEVELS]
    text = "\n".join(head) + (COMMON + body).format(**values)
    ngspice.run(work, name, text.replace(".control", ngspice.clock_ticks(values["t_stop"]) + ".control"))
    data = np.loadtxt(os.path.join(work, name + ".txt"))
    if data[-1, 0] < values["t_stop"] * 0.999:
        sys.exit("integrators.py: %s run stopped at %g s" % (name, data[-1, 0]))
    return data


def bank_figures(data, vdd):
    t, y, cm, p2 = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    first = detect.first_rise(t, p2, 0.5 * vdd, after=T_RELEASE)
    ends = first + 0.46e-6 + np.arange(13) * CLOCK     # just before p2 falls
    held = ends + 0.3e-6                                # middle of the next p1
    y_end, y_held = detect.sample(t, y, ends), detect.sample(t, y, held)
    step = K_NOMINAL * X_DIFF
    settle = np.abs(y_end - y_held) / step * 100
    common = np.abs(detect.sample(t, cm, ends)) * 1e3
    print("settle_error_pct = %.3f" % settle.max())
    print("vg_cm_error_mv = %.2f" % common.max())


def loop_figures(data):
    t, v3 = data[:, 0], data[:, 1]
    times = LOOP_FIT + 0.3e-6 + np.arange(LOOP_CLOCKS) * CLOCK
    samples = detect.sample(t, v3, times)
    ring = np.abs(samples[:4]).max()
    if ring < RING_FLOOR:
        raise detect.MeasureError("the loop does not ring: %.3g V at the start of the fit" % ring)
    print("loop_ring_mv = %.2f" % (ring * 1e3))

    # The loop's two pole pairs lie near fs/4 and beat, so the envelope of
    # V3 alone does not decay evenly. Its held samples obey a fourth-order
    # recurrence, whose roots are the poles, and the slowest one counts.
    past = np.column_stack([samples[3 - k:len(samples) - 1 - k] for k in range(4)])
    coefficients = np.linalg.lstsq(past, samples[4:], rcond=None)[0]
    radius = np.abs(np.roots(np.r_[1.0, -coefficients])).max()
    print("loop_tau_us = %.2f" % (-CLOCK * 1e6 / np.log(radius)))
    print("loop_tau_expected_us = %.2f" % (-1 / np.log(LOOP_RADIUS)))


def main():
    vdd = float(ngspice.environment("SIGNOFF_VDD"))
    times = dict(vdd=vdd, t_enable=T_ENABLE, t_enable_edge=T_ENABLE + 100e-12,
                 t_release=T_RELEASE, t_release_edge=T_RELEASE + 100e-12)
    try:
        bank_figures(simulate("bank", BANK_RUN, half=X_DIFF / 2, t_stop=T_RELEASE + 15e-6,
                              **times), vdd)
        loop_figures(simulate("loop", LOOP_RUN, t_stop=LOOP_FIT + (LOOP_CLOCKS + 2) * CLOCK,
                              burst=burst(T_RELEASE + 0.75 * CLOCK), **times))
    except (detect.MeasureError, ngspice.SimulationError) as error:
        sys.exit("integrators.py: %s" % error)


if __name__ == "__main__":
    main()
