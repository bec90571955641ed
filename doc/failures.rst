==============================
Naktone design failures
==============================

Each design failure met on the way is kept here with its cause and fix.

1. Ideal op-amp stand-in ran away between banks
-----------------------------------------------

A first ladder run used a voltage-controlled source as the op-amp. It jumped
to kilovolts in the break-before-make gap between two banks, when no
feedback capacitor was connected. Cause: a stand-in with unlimited bandwidth
has no memory without feedback. Fix: the stand-in became a transconductor
with an output capacitor. The product op-amp is transistors, so this touched
only the scratch run that checked the ladder's wiring.

2. Transmission gates in the dead band at slow_cold
---------------------------------------------------

The first transmission gate (nMOS 2 um, pMOS 4 um) reached 49.7 kOhm at
0.54 V at slow_cold (ss, 1.08 V, -40 C), against 2.4 kOhm at typ (run:
``signoff sim signoff/naktone.toml tgate --corner slow_cold``). Cause: both
halves sit below threshold at mid-supply at that corner, as the design
review's DR-10 predicted. Fix: nMOS 6 um and pMOS 12 um, which give at most
16.6 kOhm at slow_cold and 0.79 kOhm at typ. The gate only sits on nodes that
a low-impedance output drives, so the extra junction capacitance does not
enter a capacitor ratio.

3. Op-amp gain short of 60 dB
-----------------------------

Plain first-stage loads and a plain second stage gave 58.6 dB at typ and
57.5 dB at fast_hot in a design-time .ac run. Cause: the short loads' output
resistance. Fix: self-cascoded loads and second stage (a long lower device
under a wide short one on a shared gate), which give 67.4 dB at typ in the
same kind of run. The .ac figure is a design aid and is not signed off.

4. Op-amp common-mode margin at fast_hot
----------------------------------------

The CMFB loop kept only 56.7 degrees at fast_hot in a design-time run.
Cause: the CMFB crossover sat too close to the pole of the load bias node.
Fix: 152 fF from the CMFB node to VDD and a 15.6 kOhm nulling resistor. The
stability bench then gives at least 72 degrees on both loops at the three
corners.

5. bias_ok tripped early during a supply ramp
---------------------------------------------

The current detector tripped at 41% of the final current while VDD was
0.6 V in the 10 us ramp. Cause: its copy of the pMOS bias line was inflated
while the pMOS mirror sat in triode. A later version with detector devices
at L = 4 um tripped at 47%, because their length did not match the core.
Fix: the detector reads the nMOS bias line alone with devices of the core's
own unit size (L = 2 um).

6. Bias current spread over corners
-----------------------------------

With an rhigh resistor the core current spread from 2.1 to 11 uA over the
corners. Cause: rhigh's large process and temperature spread. Fix: rppd,
which gives 3.1 to 8.0 uA.

7. Bank reset fought the op-amps
--------------------------------

The first bank reset tied the op-amp outputs to the VOCM line while cal was
high. The op-amps pulled that 100 kOhm line down to 34 mV, the virtual grounds
then sat 0.3 to 0.5 V above VCMI after release, and integrator2 went to its
rail within four clocks (integrators bench, typ). Fix: the reset shorts the
two outputs together and the virtual grounds to VCMI, so the op-amp's own
CMFB holds the outputs at VOCM.

8. Counter race in the phase generator
--------------------------------------

The first bank-line counter was a two-bit Gray counter whose flip-flops
took their next state through multiplexers from each other, all clocked by
one edge. With time steps above 0.5 ns the bank lines skipped states or
vanished for whole clocks (phases bench with a 1 ns and a 2 ns step limit),
and the first cut covered this with breakpoints every 1 ns for 50 ns after
each clock edge. Cause: not the counter alone. ngspice's charge tolerance
of 10 fC is larger than the charge on a standard cell's internal node, so
its step control never sees a flip-flop switch. A lone sg13g2_dfrbp_1
toggle flop clocked 12 ns after a source edge toggled twice per clock with
gear integration, also at trtol 1 and reltol 1e-4, and once at the right
time with a 20 ps fixed step. Fix: every run sets chgtol to 1e-17 (0.01
fC), with which the same flop toggles once at the time of the fixed-step
run, and the counter became a Johnson counter whose flops take each
other's outputs directly, stepped as the output-side lines switch off. The
breakpoint source is removed from every deck.

9. Whole-macro run time
-----------------------

With the step held to 0.5 ns everywhere, one whole-macro run took about 22
CPU seconds per simulated microsecond at typ (a 30 us run). The breakpoint
windows of failure 8 cut this to 12 to 15 CPU seconds per microsecond. With
the race-free phase generator and the 0.01 fC charge tolerance a 16 us
slice takes 22 CPU seconds per microsecond at typ and 24 at slow_cold,
about 1,100 time points per microsecond at 4.8 Newton iterations each
(scratch runs of the tone deck with rusage). Cause: every switching event
in the phase generator and the switched-capacitor network costs 50 to 200
time points once the cells' nodes are resolved, and there are about ten
such events per clock, most of them delay stages and the line decode. The
plan's 2.3 CPU seconds per microsecond is missed by a factor of about
ten, so sign-off still simulates the macro at typ only (pending).

10. Comparator latch offset at slow_cold
----------------------------------------

Latch devices of 1 um by 0.13 um gave a raw offset of -20 mV at slow_cold
for one seed, and the search then disagreed with the bisection by 12 mV.
Cause: latch mismatch referred through a small pre-amplification at that
corner. Fix: latch devices of 2 um by 0.3 um, which gave -2.75 mV.

11. Threshold capacitor on one side
-----------------------------------

Twenty bit-0 capacitors switched onto one side raised that node's
capacitance and gave a threshold of about 7.3 LSB. Fix: ten units move from
one side to the other when thr is set, against ten fixed units on the other
side, so each node's capacitance stays constant and the imbalance still
changes by twenty units.

12. Time steps at the offset bench's clock edges
------------------------------------------------

The offset bench stopped with 'timestep too small' at clock edges with a
100 ns step limit and the default reltol. Fix: gear integration, reltol of
1e-4 and a 10 ns step limit, with which all 20 samples at typ ran. The trip
points still move by up to 1 mV, and one threshold by 1.5 mV, when only the
step settings change. The cause is not found, so the offset figures carry
that uncertainty.

13. Long runs stopped at the p2 edge
------------------------------------

Whole-macro and integrator runs at typ stopped with a time step too small
after 20 to 95 us, each about 19 ns after a falling clock edge, where p2
rises. Runs at trtol 1 (which the co-simulated logic forces on the
whole-macro deck) went on. Cause: the same blind step control as in
failure 8, which let the bank lines and the phases resolve wrongly. Fix:
the 0.01 fC charge tolerance. The whole-macro deck sets xtrtol back to the
default of 7, and no deck carries breakpoints.

14. Operating point at slow_cold
--------------------------------

The whole-macro deck and the integrator bench failed their operating
point at slow_cold (ss, 1.08 V, -40 C), with every node not a number.
Cause: in power-down every branch capacitor plate, every bank plate and
the op-amps' inputs and outputs hung on switches and devices that were all
off, so at -40 C they had no DC path. Tying the branch plates to VCMI in a
scratch run made the operating point converge, tying the bank plates alone
did not. The OSDI transistor models take no gmin, so the nodes inside off
stacks of the standard cells have none either. Fix: before the first gated
clock the phase generator holds p1, p1e and every virtual-ground line high
with both banks reset to VCMI and VOCM, so each plate and each op-amp input
sits on a reference or a driven node, and the op-amp pulls its outputs low
in power-down. Every run adds 1 Tohm from each node to ground (1 pA per
volt) for the stack nodes inside the cells. With these the whole-macro
deck started at slow_cold and ran a 16 us slice with the second bias cell
(item 24). With the first-cut bias restored it fails its operating point at
slow_cold again, so a node of that bias still has no DC path in
power-down. The integrators and bank-return benches fail theirs at
slow_cold with either bias. These rows stay pending at slow_cold.

15. Integrator figures at fast_hot and the loop decay
-----------------------------------------------------

At fast_hot the integrators bench read a bank-equation error of 98% and a
settling error of 0.26%, and the INT2 and INT3 ring decayed with 74.1 us at
typ and 79.9 us at fast_hot, against 66.0 us from the equations. Cause:
every bank line fell at once, so the output-side transmission gates opened
while the virtual-ground nMOS of the released bank was still closed, and
their output-dependent charge went into the bank (+0.85% of y) and onto
the virtual grounds (7.0 mV per 200 mV held), from where it passed into the
next bank (bank-return bench at typ: integrator2 returned 1.0044 and
integrator3 0.9561 against 1.000 and 0.9412). Fix: the virtual-ground
switches have their own early lines, which fall 2.8 to 5.1 ns before the
output-side lines at every corner. A scratch run with early lines at typ
gave 0.99975 and 0.94096. The bank-equation figure, which could not see
the return, is replaced by the bank-return bench.

16. Tone phase of the tone bench
--------------------------------

The tone bench sets the tone phase that puts the ideal ladder's V3 samples
at +-45 degrees, the worst case for a detector that samples four times per
period. In the transistor run at typ the held samples sit near 65 and
110 mV, about 15 degrees from that case. Cause: the transistor filter's
phase at the centre differs from the ideal ladder's. The detection still
holds (two trips per period), and the fix, a phase taken from the
transistor filter's own run, is still to be made.

17. Trapezoidal integration stepped the counter on both edges
---------------------------------------------------------------

With the 0.01 fC charge tolerance and ngspice's default trapezoidal
integration, the Johnson counter set and cleared within one clock at typ
and skipped a bank at fast_hot (phases bench, found in the review of the
changed phase generator). Fix: gear integration for every run, set once
with the charge tolerance in the sign-off configuration.

18. Delay-stage reset and the slow_cold operating point
--------------------------------------------------------

Adding a reset pMOS to each one-sided delay stage made the phase
generator's own operating point fail at slow_cold, while the first cut
without it had converged. A longer reset device converged in one run and
failed in the next, so the device was not the cause. Cause: the nodes
without a DC path of failure 14. Fix: as for failure 14.

The items 19 to 23 were met in a second bias cell, which reached every bias
row at the three corners on its own benches but was withdrawn (item 24).

19. VOCM from a difference of thresholds
----------------------------------------

A VOCM taken from a pMOS against an nMOS gate-source voltage spread by
+-6.6% over the corners in a scratch sweep, because the two thresholds
shift by different amounts (39 and 48 mV between tt and ss or ff). Fix:
VOCM from the emitter-base voltage of a pnpMPA plus the bias core's PTAT
current.

20. Bias core in moderate inversion
-----------------------------------

The first bias core ran in moderate inversion, so I*R1 followed 1/R (-8.6%
at wcs rppd) and would have carried the resistor corner into VOCM. A
weak-inversion core then moved I*R1 by 9 to 10% between 1.08 and 1.32 V at
85 C through the drain voltage of M2. Fix: weak-inversion core with nMOS
cascodes MC1 and MC2, which cut the supply change to 1.5 to 2%.

21. Start-up kick held at slow_cold
-----------------------------------

At slow_cold nbias sits at 0.31 V, where the 2/0.5 um M10 could not hold
the kick node low against M9, so the kick stayed at 0.40 V and VOCM sat at
0.680 V. The startup bench did not catch it. Fix: M10 is one core unit,
and the kick node is 2 to 5 mV at every corner.

22. Bias current in power-down
------------------------------

The weak-inversion mirrors drew 24 nA in power-down at typ. Fix: drain
switches MS13 to MS15 and the clamp M31, which give 4.0 nA.

23. VOCM mismatch
-----------------

VOCM carried a sigma of 6.9 to 9.1 mV over 100 mismatch samples. Fix:
device lengths of 4 um, which give 3.7 to 4.0 mV.

24. Second bias cell stopped the whole-macro runs
-------------------------------------------------

The second bias cell (weak-inversion core, ratio detector for bias_ok,
VOCM from a pnpMPA emitter-base voltage) met bias_ok in 100 of 100
mismatch samples and held VOCM within 0.583 to 0.618 V at every corner on
its own bench. In the whole macro at typ, two of three 262 us runs stopped
with a time step too small at 53 and 58 us, each on a clock edge, with the
simulator naming the pnpMPA (quiet and 30 mVpp tone benches). The bias
alone ran 100 us with a 1 MHz breakpoint source at the same settings. The
cause is not found. Fix for now: the first-cut bias is restored, so LR-1,
LR-5 and LR-6 are open again. The second cell stays in the history of the
sources.

25. Bank return after a large output step
-----------------------------------------

With the early virtual-ground lines, the bank-return bench still read
1.0033 for integrator2 and 0.9502 for integrator3 at typ (0.999 to 1.001
and 0.9403 to 0.9421 allowed). The samples alternate: bank A, which the
burst leaves after a 0.2 V output step, returns high, and bank B returns
correctly, so the error is about 0.34% of the output step at
reconnection. Closing the virtual-ground line 2 ns after the output-side
line, which a scratch run had shown to remove the error, did not change
the figure in the bench. The cause is not found.

26. Old trim at slow_cold with the new simulator settings
---------------------------------------------------------

With the 0.01 fC charge tolerance the first-cut comparator still left 9.52
mV of residual offset at slow_cold for one mismatch sample (code 22, with
the code-16 trip at +1.16 mV). Cause: the tail's turn-on kick on the
tracked gate nodes drains through VOCM during calibration and through the
1 kOhm sources in operation, so the search and the bisection see
different offsets. A trim by charge injection on sampled gate nodes gave
0.52 mV on the same draw in a first build, which is not in the macro yet
because its offset bench still misreads the first trial after the search.
