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
one edge. In the simulator each flop's input changed about 0.1 ns after the
clock, and with time steps above 0.5 ns the bank lines skipped states or
vanished for whole clocks (phases bench with a 1 ns and a 2 ns step limit).
A run with a 0.5 ns limit and reltol of 1e-4 gave the right sequence. Fix in
the benches: breakpoints every 1 ns for 50 ns after each clock edge, which
gave the right sequence in a 12 us run at typ. The counter itself keeps its
structure for now, and the margin of its hold path is still to be shown.

9. Whole-macro run time
-----------------------

With the step held to 0.5 ns everywhere, one whole-macro run took about 22
CPU seconds per simulated microsecond at typ (a 30 us run), so a 262 us run
would take over an hour and a half. Cause: about 760 PSP transistors at about
11 ms per time point, and 2,400 points per microsecond. The breakpoint
windows of failure 8 cut the points to about 850 per microsecond, which gives
12 to 15 CPU seconds per microsecond. This misses the plan's 10 CPU minutes
a run, and sign-off therefore simulates the whole macro at typ only.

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
whole-macro deck) went on. An early version of the breakpoints also placed
corners within rounding of the clock source's own corners. Fix: trtol of 1
in the integrator bench and no override in the whole-macro deck, and
breakpoints half a step off the clock edges.

14. Operating point at slow_cold
--------------------------------

The whole-macro deck and the integrator bench fail their transient
operating point at slow_cold (ss, 1.08 V, -40 C), with every node not a
number, also with rshunt set. The block benches of the bias, op-amp,
comparator and phase generator run at that corner. The cause is not found,
so every whole-macro and integrator row is pending at slow_cold.

15. Integrator figures at fast_hot and the loop decay
-----------------------------------------------------

At fast_hot the integrators bench reads a bank-equation error of 98% and a
settling error of 0.26%, and the INT2 and INT3 ring decays with 74.1 us at
typ and 79.9 us at fast_hot, against 66.0 us from the equations. The cause
is not found yet. The ring still decays, so the loop poles stay inside the
unit circle. The rows stay pending until the cause is found and fixed.

16. Tone phase of the tone bench
--------------------------------

The tone bench sets the tone phase that puts the ideal ladder's V3 samples
at +-45 degrees, the worst case for a detector that samples four times per
period. In the transistor run at typ the held samples sit near 65 and
110 mV, about 15 degrees from that case. Cause: the transistor filter's
phase at the centre differs from the ideal ladder's. The detection still
holds (two trips per period), and the fix, a phase taken from the
transistor filter's own run, is still to be made.

17. Step control blind to the standard cells
--------------------------------------------

A lone sg13g2_dfrbp_1 toggle flop clocked 12 ns after a source edge
toggled twice per clock with gear integration and no step limit, also at
trtol 1 and reltol 1e-4, and once at the right time with a 20 ps fixed
step. Cause: ngspice's charge tolerance of 10 fC is larger than the charge
on a standard cell's internal node, so the truncation error never sees a
flip-flop switch. This is what the breakpoint windows of failure 8 cover.
With a charge tolerance of 0.01 fC the same flop toggled once, at the time
of the fixed-step run, and the trapezoidal rule at that tolerance still
toggled it on both edges.

18. Race-free phase generator too costly and unstable in long runs
------------------------------------------------------------------

A phase generator with a Johnson counter stepped while every bank line is
off, one-sided rppd and MIM delay stages, early lines for the
virtual-ground switches and an idle-bank reset was built and run with the
0.01 fC charge tolerance and no breakpoints. Its own bench met every
window at the three corners and four crossings (gap at least 12.6 ns, no
line or reset overlap). Whole-macro runs then cost 19 to 26 CPU seconds per
microsecond, and three of the six runs of 262 us that were started stopped
with a time step too small on a clock edge at 39, 53 and 58 us, two of
them naming the second bias cell (item 19) and one, with the first-cut
bias, naming no device. The other three were stopped by hand after 120 to
150 us without a fault. Restoring the XSPICE default trtol of 1 made
them 1.7 times slower. Cause: not found. Fix: none yet, so the macro keeps
the first cut's phase generator and breakpoint windows, and the run-time
row macro_cpu stays pending.

19. Second bias cell in the whole macro
---------------------------------------

A second bias cell (weak-inversion core with nMOS cascodes, a ratio
detector for bias_ok, VOCM from a pnpMPA emitter-base voltage) met bias_ok
in 100 of 100 mismatch samples and VOCM within 0.583 to 0.618 V at every
corner on its own bench. On the way, a VOCM from a difference of
thresholds spread by +-6.6%, a moderate-inversion core carried the
resistor corner into VOCM, the start-up kick stayed on at slow_cold, the
mirrors drew 24 nA in power-down and VOCM carried a sigma of 9 mV, each
mended in that cell. In whole-macro runs with the race-free phase
generator two of three runs stopped with a time step too small that named
its pnpMPA. The cell is not in the macro, so LR-1, LR-5 and LR-6 are open.

20. Bank return after a large output step
-----------------------------------------

A bank-return bench (integrator2 and integrator3 alone, a charged bank and
no input) read 1.0044 and 0.9561 at typ against 1.000 and 0.9412. Cause:
every bank line falls at once, so the output-side transmission gates open
while the virtual-ground nMOS of the released bank is still closed, and
their output-dependent charge goes into the bank and the virtual ground.
Early lines for the virtual-ground switches gave 0.99975 and 0.94096 in a
scratch run. Fix: early lines are now in the first-cut phase generator. A
latch cleared once p1e has fallen while p1 is high, and set at the fall of
mid1, gates each bank line for the virtual-ground nMOS. Integrator2
returns 0.99975, 0.99967 and 0.99972 and integrator3 0.94101, 0.94108 and
0.94099 at typ, fast_hot and slow_cold (bankreturn bench). A latch set by
p2e let the early line rise 0.18 ns after p2, because p2 follows p2e
closely on its rising edge.

21. First-cut trim at slow_cold
-------------------------------

The first-cut comparator left up to 4.98 mV of residual offset at
slow_cold over 15 samples, and 5 of 20 samples stopped with a time step
too small (offset bench outside sign-off). Causes: the tail's turn-on kick
on the tracked gate nodes drains through VOCM during calibration and
through the 1 kOhm sources in operation, so the search and the bisection
see different offsets, and the trim capacitors hang on pMOS-only switches
that leave them floating during the decision. A trim by charge injection
on sampled gate nodes gave 0.52 mV on the same draw and an LSB of 1.23 to
1.54 mV over five samples at the three corners, but its offset bench still
misreads the first trial after the search, so it is not in the macro.

22. Operating point at slow_cold
--------------------------------

The whole-macro deck failed its operating point at slow_cold: gmin and
source stepping failed and the node voltages became NaN. Taking the deck
apart showed two causes. In power-down every phase and bank line was low,
so the branch and bank plates and the virtual grounds hung between open
switches, and the co-simulated search starts with cal low until its first
event, so the bank reset did not hold the virtual grounds either. With
those fixed, stack nodes inside the standard cells, between two off
transistors, were still left with nothing but sub-femtoampere leakage at
-40 C. Fix: p1, p1e and the straight bank lines a0 and b0 are held high
while EN is low, each op-amp pulls its inputs and outputs to VSS in
power-down, the strobe is gated by the start flop, and the whole-macro
deck sets rshunt to 1 TOhm, because the OSDI models carry no gmin for the
stack nodes. The quiet deck at slow_cold then found its operating point.
Holding p1 brought a new hazard: its fall at enable opened a window that
clocked the bank-line counter 3 ns after EN released the counter's reset,
and the phases bench saw the lines start with bank B. The counter is now
released by the start flop, after that window.

23. Charge tolerance and whole-macro cost
-----------------------------------------

A 14 us run of the race-free phase generator of item 18 (charge tolerance
0.01 fC) took 1241 time points per microsecond, 29% of attempted steps
rejected and 4 ms per Newton iteration, 87% of it in device evaluation.
The points sit in 1 ns windows after each logic event, with steps of 3 to
5 ps throughout the window, because the charge tolerance of 0.01 fC acts
on every device charge. Six-microsecond runs with a looser tolerance cost
144 s at 0.01 fC, 116 s at 0.1 fC and 96 s at 1 fC, because the Newton
iterations per point rose as the points fell, and the default of 10 fC
stopped with a time step too small at 3.5 us. A lone toggle flop and a
divider of two latches on non-overlapping phases (40 ns apart, sharp
edges) were then run at each tolerance with trtol of 1 and 7: at 1 fC and
10 fC the flop toggled on both edges or stuck, and the latch divider
missed or doubled a toggle in some runs. Only 0.01 fC was right in every
case. A PSP model compiled here from the kit's Verilog-A was no faster.
So the kit's models need the tight tolerance wherever a flip-flop or latch
is simulated, and the cost per microsecond stays near 15 CPU seconds for
this transistor count. This is the third recorded attempt at macro_cpu,
after items 9 and 18.

24. Whole-macro runs at slow_cold and fast_hot
----------------------------------------------

With the netlist before item 22, the 30 mVpp tone run at fast_hot stopped
with a time step too small at 136.0 us, 26 ns after a rising clock edge,
where the phases change. With the power-down holds of item 22 (strobe
not yet gated), the operating point at slow_cold converged, but the tone
and quiet runs there stopped with a time step too small at 38.05 us,
51 ns after a rising clock edge. At slow_cold p1 rises 37 ns after the
clock edge against 22 ns at typ, so the comparator's strobe and decision
fall at the end of the 50 ns breakpoint windows of item 8. Cause: the
first-cut phase generator still depends on those windows. Fix: none yet.
The whole macro stays signed off at typ only. After the strobe was gated
by the start flop, the quiet run at slow_cold went on to 251.05 us before
stopping in the same way, and the final fast_hot tone run stopped at
87.51 us, 13 ns after a falling clock edge.

The integrators bench's loop run at fast_hot stopped in the same way at
38.513 us, 13 ns after a falling clock edge, and a diagnosis outside the
project read every node there. Nothing floats or fights. The event in
progress is the phase generator's mid1 falling at 0.6 V/ns from the slow
gap1_n delay node (0.064 V/ns), with two of its loads at their switching
points, and Newton found no point at any step size, as in items 27 and 28.
The same event passed one period earlier from nearly the same state.
Rebuilding mid1 with two inverters behind its gate took the run to its end
at 122 us, but hanging the same inverters on gap1_n while mid1 stayed slow
also passed that edge, so the change is not shown to be the cause. The
other delay nodes (gap2, hold, late, strobe) drive logic in the same way.

25. Integrator loop at slow_cold
--------------------------------

With the 1 TOhm rshunt of item 22 the integrators bench found its operating
point at slow_cold, outside sign-off. The INT2-INT3 ring then decayed with
a time constant of 388 us against the 66 us of its equations (74 us at typ
and 80 us at fast_hot), and y[n] + y[n-2] missed the charge step by 0.81%.
The loop is therefore much less damped at slow_cold than designed, which
narrows the band and raises the centre gain there. The cause is not found
yet. The bank-return bench of item 20 would separate the bank's return
from the damping branch's charge.

26. Comparator latch in power-down and the mismatch draws
---------------------------------------------------------

With the op-amp outputs pulled down in power-down (item 22), the
comparator saw equal inputs and its output latch started at mid-rail, so
the idle bench read 22.9 uA. Fix: an nMOS holds the comparator output low
while EN is low. Drawn in the middle of the schematic, its three devices
moved every later device's mismatch draw, and in the next .ci/run 2 of 20
offset samples at typ stopped with a time step too small at 14.3 us and
one read 2.02 mV. The devices now stand at the end of the netlist, so
every earlier device keeps its draw. The samples that stop are still to be
fixed at their cause (residual_corners).

27. Offset samples stopping in the latch's regeneration
-------------------------------------------------------

After item 26, sample 9 at typ stopped with a time step too small at
15.81 us, 8.5 ns after a rising edge of the trial clock, where ngspice
named the node VOCM. A dump of the comparator's nodes showed that the step
had grown to 1.2 to 1.7 ns while the latch regenerated, so that each step
moved the outputs by about 0.15 V, and the next step found no Newton
solution at any size. The circuit did nothing unusual there: the inputs
sat at their trial levels, the off calibration switches near zero
drain-source voltage, and the trim switches were turning off as XP and XN
fell through 0.6 V. Each perturbation tried let this sample finish with the
same residual of 0.5156 mV: reltol 1e-5, a 5 ns step limit, xtrtol 1, or
the bench's 2 pF on VOCM removed. xtrtol 1 alone moved the failure to
sample 2, so the step control was too loose through the regeneration.
Fix: the offset bench runs at reltol 1e-5. All 20 samples then finished
at typ, slow_cold and fast_hot. At typ, 16 of the 19 samples that finished
at 1e-4 kept their residual and three moved by up to 0.125 mV, and 18 of
the 19 that finished at xtrtol 1 gave the same residual as at 1e-5.

28. Slowed-bias run stopping in calibration
-------------------------------------------

In the .ci/run of the offset fix (item 27), the slowbias run at slow_cold
stopped with a time step too small at 18.05 us, with the clock and p1
high during calibration, where the comparator resolves inputs that differ
by less than one trim step. ngspice named an internal node of the bench's
enable buffer, which was static at the time. The same run had passed with
the netlist before the comparator's devices were moved (item 26). The
likely cause is the step control of item 27 in the whole-macro deck, which
runs at the default reltol; the comparator's waveform at the stop was not
saved, so this was not shown. Fix: the slowbias deck runs at reltol 1e-4. It reached
READY 22.50 us after enable with bias_ok at 10.51 us, the same figures as
the earlier run at the default tolerance, at 28.1 CPU s per us (13.6
minutes). A run at reltol 1e-5 agreed (22.50 us and 10.51 us, at 47.5
CPU s per us). The tone and quiet decks keep the default, because a tighter
tolerance would take their 80 CPU minutes beyond CI's time, and they
passed at typ.

29. Offset bench at VDD/2
-------------------------

The offset bench held the comparator's inputs and its VOCM at VDD/2, as the
first-cut VOCM divider did, so at slow_cold the comparator was trimmed and
measured at 0.54 V and at fast_hot at 0.66 V. Once VOCM became the input's
0.6 V common mode (design review LR-5), the bench no longer tested the
macro's conditions. Fix: the bench's VOCM and inputs sit at 0.6 V. signoff
sim offset, 20 samples: at slow_cold the worst residual fell from 9.52 mV
(10 of 20 over 2 mV) to 2.48 mV (3 of 20), and the LSB from 1.20 to 1.30 mV
to 0.79 to 0.89 mV, with a threshold of 8.7 to 9.1 mV. At fast_hot the LSB
is 1.59 to 1.69 mV, the threshold 17.7 to 18.5 mV and the worst residual
2.02 mV (1 of 20). Typ, where VDD/2 is 0.6 V, is unchanged.

30. Residual offset above one trim step
---------------------------------------

At slow_cold and fast_hot some samples end the search with a residual
larger than the trim step. A script outside the project ran the offset
bench's deck for one sample (same header, seed and netlist), let the search
run, and then found the trip point at every code near its result. The
trip points are mV of INP - INN at which the decision flips, at a code
held on the trial clock.

- fast_hot sample 20: the search ended at code 16 (trip point -2.13 mV).
  The trip points from code 13 to 19 were -6.02, -3.60, -1.55, -2.13,
  +0.30, +2.34 and +4.02 mV, so the search's decisions agree with them,
  but the trim is not monotonic at the carry into bit 4 and the step from
  16 to 17 is 2.42 mV.
- typ sample 1: the steps alternate between about 0.9 and 2.05 mV, so bit 0
  is worth about 2.05 mV against 2.93 mV for bit 1, and the carry from 15
  to 16 is 0.13 mV. The residual is bounded by the largest step, about
  2 mV, and is met at typ only because the samples fall inside it.
- slow_cold sample 3 (the header written by hand for that sample): the
  search ended at code 13 (trip point -2.32 mV), while codes 16 and 17 had
  trip points of -0.44 and +0.44 mV. The steps are uniform there (0.83 to
  0.88 mV) apart from the carry into bit 4 (0.13 mV), so the search's own
  decisions differed from the held-code trials by up to 1.4 mV. With the
  calibration switches Ms5 to Ms8 four times wider, the search ended one
  code from the best (0.79 mV). With the input switches Ms1 to Ms4 four
  times wider as well, it ended at the best code (0.12 mV).

Cause: two faults of the trim. Its bit weights are not binary at typ and
fast_hot (the cause inside the DAC is not found yet), and at slow_cold the
comparator's offset during the search is not the offset with its inputs
through the input switches. Both sets of switches are near threshold at
0.6 V with 1.08 V, and wider switches remove the difference, so the likely
cause is the latch's kick-back through their unequal resistance. The
kick-back itself was not plotted. Fix: not built. The trim and its
switches are to be redesigned with LR-4.

A second try, outside the project, rebuilt the DAC from one unit cell
(a 2.13 fF cap_cmim with a minimum transmission gate to each input) and
made Ms1 to Ms8 equal transmission gates four times wider. The steps still
alternated between about 1.1 and 2.1 mV at typ, with mismatch and without.
A repeat test at typ without mismatch then showed that the trip point of
one code moves by 0.45 mV with the path the bisection took (code 14 read
-2.02, -2.27 and -2.48 mV), more positive after a run of low decisions and
more negative after a run of high ones. The trip points therefore carry a
memory of the comparator's recent decisions, and the per-code tables above
mix it into the steps. Measured from the same bracket, the step from 14 to
15 was 1.50 to 1.55 mV. The source of the memory (charge left from the
trial clock's reset, or kick-back held on the inputs) is not found. With 5
samples a corner the rebuilt trim gave steps of 1.04 to 1.11 mV at
slow_cold (trim_lsb missed) and 1.78 to 1.87 mV at fast_hot, a residual of
2.02 mV in one fast_hot sample, and 76 fF more on integrator3's output. The
step still follows the input pair's I/gm, whose spread over the corners
(1.7 to 1.8 times) is wider than the 1.73 times that the 1.1 to 1.9 mV
window allows, so no capacitive trim on the inputs can meet LR-4 alone.
That DAC also shared one mismatch draw among the copies of a bit, which the
architecture does not allow. It was not taken.

31. Loop-decay run without a ring
---------------------------------

The integrators bench started its INT2 and INT3 loop from an initial
condition on INT3's bank (0.45 and 0.15 V). In power-down the bank's plates
sit on the outputs, which the cal gate shorts together, and the virtual
grounds sit near 0 V, so the charge had fallen to 0.7 mV within 100 ns and
the loop held only microvolts when EN rose. The fit then read 139.6 us at
typ (118.7 us in a later run) from residue. A run outside the project that
rang the loop with the bank-return bench's burst after cal fell followed
the difference equations within 0.31 mV on peaks of 44 mV over 40 clocks,
so the early virtual-ground lines cost the loop no damping. Cause: the
bench, not the circuit. Fix: the loop run is rung by a 4-clock burst into
integrator2 after cal falls, and fails when the ring is below 5 mV at the
start of its fit. Its two pole pairs (angles of 0.487 and 0.513 pi) beat,
so the envelope of V3 alone gave 46.1 us at typ and 44.6 us at slow_cold.
The fit is now a fourth-order recurrence on the held samples of V3, whose
largest root gives 65.46 us at typ and 61.92 us at slow_cold (signoff sim
integrators, refitted on the same runs' waveforms) against 65.98 us from
the equations. The fit then held 100 samples, and the typ loop run of a
loaded CI machine passed its 30-minute limit, so it now holds 40 (65.46 us
at typ in signoff sim, 62.27 us at slow_cold refitted on the CI run's
waveform) and the loop run is half as long. At fast_hot the loop run
stopped with a time step too small at 38.5 us, 13 ns after a falling clock
edge, as in item 24.

32. Supply detector's trip under mismatch
-----------------------------------------

The supply detector of design review RV-8 trips at 0.976, 0.985 and
0.984 V at typ, slow_cold and fast_hot without mismatch, but its 20
samples spread with a sigma of 33 to 37 mV, and one sample at typ
(0.886 V) and one at fast_hot (0.888 V) trip below 0.9 V. A run outside
the project put a 5 mV offset on one gate at a time. Per sigma of each
device's threshold, the core's M1 moves the trip by 22 mV, because it
sets the bias current and is the reference that the half-current mirror
M41 copies, and M41 by 16.5 mV. The detector's own diodes add less than
6 mV each. A second try repeated M40 and M41 four times and the core's
M1 to M4 and R1 once. It brought sigma down to 24 to 27 mV (0.924 to
1.036 V over 20 samples a corner) for 8.9 uA more, and one fast_hot sample
stopped with a time step too small at the trip, where the hysteresis loop
snaps with both inverters at mid-rail. That try was not taken. Cause: the
core's M1 is too small to set a threshold to 25 mV at 1 sigma. Fix: not
found yet. A reference for M41 that does not pass through M1, or more
core area, is the next step.

33. Bank return at slow_cold with VOCM at 0.6 V
-----------------------------------------------

Once VOCM came from the input's 0.6 V common mode (design review LR-5)
instead of VDD/2, the bank-return bench at slow_cold read 0.99845 for
integrator2 and 0.94018 for integrator3, below the own rows' 0.999 and
0.94026 (worst samples 0.349% and 0.239%). The same bench gave 0.99972 and
0.94099 on the last version with VDD/2 (commit c379b0a), and the same
misses on the version with the new bias and the old bench options (commit
917cdf2), so the bias change moved it and neither the bench's options nor
the supply detector did. At slow_cold VOCM is now 0.6 V against 0.54 V
with a 1.08 V supply, where both halves of a transmission gate on the
output side are nearest their thresholds (tgate_ron 16.6 kOhm there), so
the likely cause is those gates' resistance at the bank reconnection. It
was not shown by a run. The virtual-ground error at slow_cold rose to
21.2 mV in the same runs. Fix: not built.

34. Supply detector cut to 2.5 units and VCMI from a VGS (not taken)
---------------------------------------------------------------------

A third attempt at the supply detector (RV2-1) and VCMI (RV2-2) cut the
detector's string from five and a half R1 units to two and a half, moved
its half-current mirror M41 to a whole M1 unit, put 150 fF on its sense
nodes, and took VCMI from four fifths of a VGS plus a drop on a resistor
instead of the replica of the op-amp's pair and tail. The op-amp's pair
went to W/L 32 (16u/0.5u) and its tail and second-stage sources to twice
their width. Its runs (signoff sim on that netlist, 20 samples for
supply_trip) gave:

- supply_trip: 0.800 to 0.909 V at typ (18 of 20 below 0.9 V), 0.876 to
  0.982 V at slow_cold, 0.731 to 0.844 V at fast_hot (all 20 below), 0.897
  to 1.008 V at ss, 85 C, 1.08 V with typical passives and 0.929 to
  1.041 V with bcs passives. With wcs passives one of 20 samples stopped
  with a time step too small at 144.9 us on the bias cell's input node.
- opamp_gain: 67.16, 64.43 dB at typ and fast_hot; 62.61 dB at ff, 85 C,
  1.08 V and 65.09 dB at ss, 85 C, 1.08 V (53.7 and 58.4 dB before).
  VCMI 0.349 to 0.373 V in those runs.
- At slow_cold the stability bench's operating point failed (gmin and
  source stepping both failed, NaN on every node), so no figure there.

So the trip's upper bound now held at every corner run, and the lower
bound was lost by up to 170 mV at fast_hot: over the corners and
crossings run, its samples spanned 0.731 to 1.041 V, about 310 mV,
against the 150 mV window, as RP-4 of the design review expects of a
VSG + VGS detector. Cause: a detector whose
threshold is built from device drops that spread with the corner. Fix: not
found; the netlist kept its five-and-a-half-unit string and its replica
VCMI. This is the third recorded attempt on supply_trip (with item 32's
two), so the row stays pending with item 32's figures.

35. Comparator trimmed by charge on sampled inputs, first cut (not taken)
--------------------------------------------------------------------------

A first cut of RV2-3 sampled the comparator's inputs on 32 fF bottom-plate
capacitors and injected the trim and threshold as charge: each trim
capacitor's lower plate sits at VOCM while the clock is low and falls to
VSS when its bit selects it, so the step is a capacitor ratio times the
0.6 V of VOCM. Its offset bench (signoff sim offset, 20 samples a corner;
the typ and fast_hot runs were stopped after 9 samples each) gave:

- slow_cold: LSB 1.40 to 1.78 mV and threshold 11.35 to 17.02 mV, both in
  their windows for the first time, but a residual of 4.02 mV in 3 of 19
  samples and 2.02 mV in 4, and sample 13 stopped with a time step too
  small at 19.05 us.
- typ: residual 4.02 mV in 1 of 9 samples and 2.02 mV in 5, LSB 1.40
  to 1.78 mV.
- fast_hot: residual 4.02 mV in 3 of 9, LSB 0.83 mV in 6 of 9 (below
  1.1 mV).

In slow_cold sample 2 the trip point was -4.03 mV at code 15 and +0.43 mV
at code 16, a step of 4.46 mV at the carry into bit 4 against an LSB of
1.59 mV, and the search stopped at code 15. The residuals fall on 0.98,
2.02 and 4.02 mV, the edges of the bench's widening search for a trip
point, which suggests a decision that depends on the one before. Cause:
not found; the carry step and the possible memory of the sampled inputs
are the leads. Fix: not taken; the comparator keeps its trim on the
integration nodes, and residual_corners stays pending with its figures.
A whole-macro quiet run at typ with this comparator, stopped 17 us after
enable, had READY 11.75 us after enable and the reset check met.

36. Paired edges of the two phase views matched a clock apart
-------------------------------------------------------------

The views bench at fast_hot read a spacing difference of 999.999 ns on
the pair p1b to p1 and 3 missing pairs. p1 rises within a few
picoseconds of p1b's fall, before it in one view and after it in the
other, and each edge was paired with the last earlier edge of its
partner, so one view's pair reached back to the previous clock. Cause:
the measurement. Fix: each edge is paired with the nearest edge of its
partner within half a clock either side, and the spacing is signed. On
the same run's waveforms the worst difference is then 0.025 ns (p1b to
p1 falling), with no missing pair; a test holds a pair whose order flips
between the views. At slow_cold the bench then read 0.069 ns (signoff
sim views).

37. Delay cells without stack nodes (promising, not taken yet)
--------------------------------------------------------------

The capture bench's bisection at slow_cold stopped with a time step too
small at 2.032 us, 32 ns after a falling CLK edge, in the run with EN
0.47 ns after the CLK edge (signoff sim capture). The waveforms to the
stop show gap1_n at 0.63 V, rising at 0.032 V/ns into Xgap1b, mid1
falling at 0.14 V/ns into the tied nor4 Xgap1d, and two of Xgap1d's
stack nodes at -0.16 to -0.19 V: with its output low, the three nodes
between its series pMOS float, and the falling gate couples them below
VSS. The phase generator has seven tied nor4 delay cells (hold, gap, late
and strobe). A trial replaced each with dly_inv, one 1.12u/0.52u pMOS for
the four series pMOS and four 0.74u nMOS, so no stack node is left. On
that netlist (signoff sim, one run each):

- capture at slow_cold finished: a CLK edge captured EN when EN led it
  by at least 0.168 ns, enable_margin 249.8 ns.
- bankreturn at fast_hot finished for the first time: 0.99973 and 0.94111
  (rows met); integrators at fast_hot finished for the first time:
  settling 0.001%, virtual ground 13.98 mV, loop decay 65.4 us (all met).
  On this netlist both stop with a time step too small near a clock
  edge (item 24).
- phases at typ and fast_hot: gap 16.7 and 14.4 ns, every line row met.
- phases at slow_cold: the operating point failed at the bench's reltol
  of 1e-4 (gmin and source stepping both failed). It converged at
  1e-3, and with any one of the seven cells changed alone, so no single
  cell is the cause.

In this stop, and in the integrators and bank-return stops at fast_hot
and the typ 30 mVpp tone stop of the same netlist's sign-off run, ngspice
names xben.net1, the inner node of the bench's EN buffer, as the trouble
node, although that buffer is static there.

Cause: the floating stack nodes of the tied nor4 cells are a likely
cause of item 24's stops. Fix: not taken in this netlist, because the
phases bench's operating point at slow_cold fails with it and the typ
whole-macro run, which sets CI's wall time, has not been run on it.

38. Power-down current at the fast process
------------------------------------------

The specification's power-down limit names 27 C and no process or
supply, so it holds at ff and 1.32 V as well. The idle bench there
(signoff sim idle, fast_hot's process, supply and passives at 27 C) gave
294.5 nA against 200 nA, where typ gave 56.9 nA. A run outside the
project put each block, and each cell of the phase generator and the
offset search, on its own 0 V source over 4 us of the idle deck: offset
search 102.4 nA (its 15 flip-flops 42.5 nA), phase generator 159.2 nA,
filter 14.8 nA, bias 13.9 nA and comparator 4.2 nA. In the phase
generator 41.2 nA flowed through the three MOS capacitors of the p1 arm
(Xgap1c 31.4 nA, Xlate1c 5.1 nA, Xhold1c 4.8 nA). p1 is held high in
power-down, so their gates sit at 0 V under a channel at VDD and the thin
oxide tunnels. The same capacitors of the p2 arm sit at VDD there and
drew nothing. The clock gate drew 16.4 nA, most of it from the running
CLK, and the drivers that hold p1, a0 and b0 high drew about 35 nA, much
of it the gate current of the switches that they hold on.

Cause: the offset search stays powered while EN is low, although EN low
resets it, and the p1 arm's delay capacitors are MOS capacitors held in
inversion in power-down. Fix: the search's logic and input buffers sit on
a supply that an 8 um pMOS switches off while EN is low, and always-on
and2 and or2 cells hold its outputs at their reset levels there (cal
high, every other output low). The p1 arm's three capacitors are
thick-oxide pMOS (sg13_hv_pmos, 50, 330 and 54 um2 of gate), whose gate
current the kit's model puts at zero.

MIM capacitors (cap_cmim, 200 fF, 1.31 pF and 204 fF) were tried there
first. They kept the phases bench's gaps, but the whole-macro tone run at
typ stopped with a time step too small at 53.521 us, 17 ns into the gap
after p1 fell, in a clean-clone .ci/run and again in a 56 us run outside
the project. The same netlist with the thin-oxide MOS capacitors put back
ran past that point, as did the netlist before this change, both in 56 us
runs. The cause was not shown. A linear capacitor keeps its full value
while its node crosses the next gate's threshold, which makes the slow
node at a gate input of item 24, while the thick-oxide capacitor's value
halves as the node rises from 0.5 to 0.8 V (ff, 1.32 V).

The idle bench then gives 36.5 nA at typ, 15.2 nA at slow_cold's process
and supply and 175.0 nA at fast_hot's, all at 27 C (signoff sim idle),
the same as with the MIM capacitors, and 36.5, 15.2 and 174.4 nA with the
discharge nMOS below (signoff sim idle). The phases bench gives gaps of 19.27,
25.19 and 13.20 ns at typ, slow_cold and fast_hot (19.27, 31.06 and
13.20 ns before) and vg_line_lead 2.84, 3.84 and 2.13 ns (2.88, 4.66 and
1.91 ns before) (signoff sim phases). In a clean-clone .ci/run of this
netlist the tone run at typ went past 53.521 us (and was stopped near
its end by the bench's 150-minute limit, item 39), but the tone run at
slow_cold on the timed view stopped with a time step too small at
57.048 us, 7 ns after the comparator's strobe rose, with V3 at -36 mV,
where the netlist before this change ran to its end. Only the p1 arm's
delays differ in that view (gap 25.19 against 31.06 ns at slow_cold), so
the run reaches that strobe in another state; the stop is the
comparator's regeneration of items 27 and 28. The same deck with
reltol 1e-4, outside the project, went past that point to 60 us, so the
step control lost the regeneration there. Not mended: the rows of the
tone run at slow_cold stand in the pending list.

In the same .ci/run, samples 3 and 14 of the offset bench at slow_cold
failed their transient operating point, as they had in the .ci/run with
the MIM capacitors. With EN low at time zero the open switch left the
logic supply floating, and at -40 C its leakage was too small to settle
it (the offset bench, unlike the whole-macro deck, has no rshunt). A
1 GOhm resistor from that supply to VSS, outside the project and with
the same mismatch draws, let sample 3 through its operating point. Fix: a
0.5 um nMOS gated by EN's complement holds the logic supply at VSS in
power-down and sinks the switch's leakage. In the .ci/run of that
netlist the tone run at slow_cold stopped earlier still, with a time step
too small at 5.065 us of the view's transistor run, 65 ns after a CLK
edge, while the quiet run's view at slow_cold was built; not mended. In the per-cell run the search drew 23.7 nA with
its supply switched off. A run outside the project enabled the gate-level
search with its switch, clocked it and fed it a fixed comparator pattern:
at typ and slow_cold it ended at the same code (01100) and READY time
(13.75 us) as the RTL view, and the switched supply dipped to 0.996 V and
0.923 V at the clock edges. The long runs keep the RTL view behind the
same switch and isolation cells.

The offset bench's netlist gained the switch and the isolation cells
ahead of the comparator, and ngspice draws mismatch in netlist order, so
each sample of that bench now draws other values for the comparator than
it did before.

39. Run time of the sign-off run on this machine
------------------------------------------------

On 2026-12-25 this 8-core machine ran the same decks about 1.7 times
slower per CPU second than in the sign-off and .ci/run runs of
2026-12-24: the view's transistor run at fast_hot took 335 CPU s alone
against 209 to 215 s then, and 56 us of the typ tone run took 1540 CPU s
(27.5 CPU s per us) with seven runs side by side, against 16.26 per us
over the whole run then, both on the netlist before item 38. In the .ci/run of
this netlist the view runs cost about 17 CPU s per us with eight jobs
side by side, against 9.5 in 60 us runs with seven. At these speeds one
typ run of the whole macro on transistors takes about two hours, longer
than CI's 120 minutes, and in the .ci/run the 30 mVpp runs had not
started 40 minutes into the sign-off run. Two cuts were tried and not taken. KLU as the
linear solver ([spice] options) took 12% less CPU on an 8 us typ slice
with the same time points, but the view runs and the view's transistor
runs at slow_cold and fast_hot then stopped with a time step too small
at 2.75 to 3.5 us, on this netlist and on the one before it. Breakpoint
windows of 10 ns in place of the 50 ns of item 8 stopped two 56 us typ
runs at 10.02 and 14.52 us, 17 ns after a clock edge, and cost more CPU
per us before that (33.7 against about 21). In the .ci/run of this
netlist, with runs outside the project sharing the machine, the typ tone
and quiet runs were stopped by the tone bench's 150-minute limit after
about 7,300 CPU s each, near their end. macro_cpu stays pending.

40. Comparator regeneration in the long runs (second tail not taken)
--------------------------------------------------------------------

The view's transistor run of the tone run at slow_cold stopped with a
time step too small at 5.065 us in the .ci/run of item 38, and again at
the same time in a run of the same deck outside the project. The
waveforms to the stop show the comparator regenerating 20 ns after its
strobe: xp and xn at 0.38 and 0.41 V, falling at 0.03 V/ns, outp at
0.67 V and outn at 0.85 V, reached by a step of 3.1 ns. The same deck
with itl4=100, or with gmin=1e-12, stopped at the same time. A typ run
outside the project with breakpoint windows of 30 ns in place of 50 ns
stopped at 7.034 us, 34 ns after the clock edge and 9 ns after the
strobe, in the same state (outp at 0.83 V, falling at 0.1 V/ns, after a
step of 0.47 ns). The slow_cold stop at 57.048 us of item 38, 7 ns
after the strobe, and the offset bench's stops of item 27 are likely the
same regeneration; their waveforms were not read for it.

Cause: the StrongARM's tail (0.5 um by 2 um) discharges xp and xn,
about 100 fF each, at 0.03 V/ns at slow_cold and 0.07 V/ns at typ, and
every current of the regeneration also passes through it, so the latch
regenerates from slow ramps for about 10 ns at typ and 20 ns at
slow_cold after the strobe. The time step grows on the ramp, and the
regeneration then falls inside one step. At typ the 50 ns windows of
item 8 happen to cover the decision, at slow_cold they do not.

Trial: a second tail, a 1 um by 0.5 um nMOS, turned on by a NAND of xp
and xn once either is below the NAND's threshold, after the latch's
nMOS have taken the decision. Both nodes sit at VDD while the strobe is
low, so the second tail is off then and in power-down. A 2 um by
0.13 um second tail flipped every decision to one side (the offset
bench at typ found no trip below 60 mV). With 1 um by 0.5 um the offset
bench without mismatch, outside the project, gave the same code (15),
residual (0.52, 0.02 and 0.52 mV), threshold (15.52, 8.73 and 18.48 mV)
and LSB (1.400, 0.797 against 0.802, and 1.593 mV) at typ, slow_cold
and fast_hot as before, for about 10% more CPU. On that netlist the
slow_cold tone run's view was built through 12.75 us, and the typ 8 us
slice with 30 ns windows ran to its end with 20% fewer time points
than with 50 ns (5206 against 6472); the windows stay at 50 ns.

In the .ci/run of that netlist the tone run at slow_cold ran to its end
on the timed view (2 trips, READY 11.751 us, centre gain 5.654 dB), but
two runs stopped with a time step too small in a comparator decision.
The tone run at typ stopped at 63.033 us, 7.9 ns after the strobe, with
the second tail already on (its gate at 0.69 V) and the output latch
flipping (comp at 0.53 V, rising at 1.3 V/ns), on steps of 0.2 ns
inside the breakpoint windows. The quiet run at slow_cold on the timed
view stopped at 152.048 us, at the onset of the regeneration: xp and xn
at 0.72 and 0.62 V, falling at 0.06 V/ns, outp and outn 6 mV apart, on
steps of 1.1 to 1.7 ns, before the second tail turns on. Both runs had
gone past those times in the .ci/run of item 38's netlist before its
discharge nMOS. Runs of the same
decks outside the project, with every node saved from 62.95 and
151.9 us, stopped at the same times and showed these states. So the
second tail ends the crawl after the decision, but the run still stops
on the slow integration ramp into the latch at the onset, and at typ in
a state the waveforms do not explain; the tail's current, which sets
that ramp, also sets the trim's step through the pair's I/gm. Not
mended. In the same
.ci/run the capture bench at slow_cold and the integrators' bank runs at
fast_hot, which hold no comparator, and the bank-return bench at
fast_hot, which holds one, ran to their ends where they had stopped
before (items 24 and 37) on the netlist of the sign-off run; the first
two hold no comparator, so their runs are those of this netlist.

The slow_cold tone run at 100 mVpp in that .ci/run drew 107.8 uA after
calibration, against 79.9 uA at 30 mVpp in the same .ci/run and 78.9 uA
in the sign-off run of the netlist before item 38. A comparator deck
outside the project at slow_cold, with a 70 mV input held after the
search, drew 50.8 uA from VDD with the second tail and 0.43 uA without
it, so with a large input the second tail leaves a static current,
whose path was not traced. The second tail is therefore
taken out again, and the comparator is the one before this item; the
.ci/run's figures of the benches that hold the comparator, which the
README and the pending list quote, are of the netlist with the second
tail. The stops of this item stand in the pending list, and the next
step is an integration ramp into the latch that is fast at every corner,
which also moves the trim's step.

41. Residual offset of a whole trim step
----------------------------------------

A run outside the project (the comparator alone, connected as in the
macro, with the shipped search logic choosing the code, typ, 20 mismatch
samples) ended one sample's search at code 12 with a trip point of
-2.30 mV, against 2 mV. Its trip points at codes 11 to 14
were -3.75, -2.30, +0.09 and +1.62 mV, so the search kept, as it must,
the last code whose trip point lies below zero, and the step from 12 to
13 was 2.39 mV. Without mismatch each bit set alone moves the trip point
by 1.74, 3.55, 6.48, 12.76 and 24.08 mV at typ. The offset bench's lsb_mv
is the mean step from code 12 to 20, which hides such single steps.

Cause: the search ends on the last code below the trip, so the residual
reaches a whole code step, and single steps exceed 2 mV. At slow_cold a
second cause adds to it: the search decides with its inputs shorted to
VOCM through the calibration switches, the trials through the input
switches, and with switches near threshold the two differ by up to 2 mV
(item 30).

Fix: while cal is high one more unit capacitor sits on xn through a
pMOS as small as bit 0's, which lowers the trip point by half a code
step, so the search's last code below the trip lies within about half a
step of zero either side. After calibration a second pMOS holds that
capacitor at VDD, off both nodes. The switch's junction stays on xn in
both states, so its offset is trimmed out with the rest. The eight input and calibration switches are four
times wider (16 um nMOS, 32 um pMOS). The offset bench now also prints
step_max_mv, the larger single step from the final code to either
neighbour, which the own row trim_step holds to 3.0 mV, twice the
specified step; the residual is at most that step less the half step.

The first try put the unit on xp, which raises the trip point, and the
search then ended a code low (typ sample 1: code 15 at -0.98 mV where
code 16 tripped at -0.73 mV). With the unit on xn and the switches as
before, the offset bench (signoff sim offset, 20 samples) gave residuals
of 0.02 to 1.02 mV at typ and, over 16 samples, at fast_hot, but 0.02 to
2.23 mV at slow_cold, 3 of 19 over 2 mV: sample 1 ended at code 18 with
a trip of +2.23 mV where code 17 tripped at +1.61 mV, and sample 7 at
code 16 with -2.02 mV where code 17 tripped at -1.39 mV, so the search's
own offset differed from the trials' by about 2 mV either way. With the
wider switches as well (signoff sim offset) the residuals are 0.02 to
1.02 mV at typ, 0.02 to 0.77 mV at slow_cold and 0.02 to 1.02 mV at
fast_hot, over the first 12, 11 and 10 of 20 samples, where the runs were
stopped to free the machine; with the dummy pMOS below they were 0.02 to
0.95 mV over all 20 samples at slow_cold. The wider switches also raised
the step and threshold at slow_cold, from 0.74 to 0.89 mV and 8.4 to
9.4 mV to 0.93 to 0.98 mV and 10.3 to 10.9 mV, still below their windows
(item 30, design review LR-4). In the clean-clone .ci/run of this
netlist the residual is at most 1.02, 0.89 and 1.02 mV over 20, 19 and 20
samples at typ, slow_cold and fast_hot (the twentieth slow_cold sample is
below), and trim_step is 1.38 to 2.17 mV, 1.05 to 1.38 mV and 1.38 to
2.55 mV.

A dummy pMOS from the capacitor to xp, gate at VDD, was first added to
match that junction. With it the idle bench's operating point failed at
slow_cold's process and supply at 27 C (gmin and source stepping both
failed, signoff sim idle), and converged without it, or with rshunt; the
dummy was therefore left out. The idle bench then gives 37.5, 16.0 and
181.9 nA at typ, slow_cold and fast_hot (signoff sim idle, 36.5, 15.2 and
174.4 nA before this change), and bankreturn at typ 0.99975 and 0.94103
(signoff sim bankreturn).

In the clean-clone .ci/run of this netlist, slow_cold sample 10 of the
offset bench stopped with a time step too small at 20.9 us, at the first
step after the bench had altered its trim levels from code 12 to code 20
between trials. The bench's level sources then stepped straight onto the
muxes' gates. Fix: each bench level reaches its cell through 10 kOhm and
2 fF, an edge of about 20 ps. The same sample, rerun on the .ci/run's
header and netlist outside sign-off, then ran to its end (code 17,
residual 0.02 mV).

With the level edges the .ci/run of the head then stopped typ sample 10
(which had run to its end before) at 16.55 us, on the trial strobe, in
the comparator's decision (items 27 and 40); residual_offset,
residual_corners and trim_step stand in the pending list for it. The
slow regeneration of item 40 is the cause left to mend.

The trip points carry the memory of the comparator's recent decisions
of item 30: a bisection's later trials follow the decision before them,
so the measured trip lies next to a point tried early, and the residuals
cluster near 0, 0.5 and 1 mV. The figures therefore carry about the
0.45 mV of that memory. Its source is not found.

42. CI run time with the offset and idle rows at every corner
--------------------------------------------------------------

The locked limits now take residual_offset with 20 samples at all three
corners and powerdown_current at all three, and the sign-off run starts
its runs in the order of the rows, so 60 offset samples and three idle
runs stand ahead of the three 30 mVpp tone runs. In the clean-clone
.ci/run of this netlist on the evening of 2026-12-25 the offset samples
took about 200 CPU s each with eight jobs side by side, the 30 mVpp runs
started 43 minutes into the run, and the typ whole-macro runs cost 18.62
(tone, to its stop) and 19.49 (quiet) CPU s per us, so the typ 30 mVpp
run alone needs about 85 minutes. It cost 20.70 CPU s per us and ended
about 2 h 20 min after the .ci/run started (spec check 8,034 s), the
ending at least 40 minutes after every other run, so that .ci/run passed
CI's 120 minutes. With about 85 minutes of its own, the typ 30 mVpp run
fits only if it starts within about half an hour, which needs the offset
samples at a fraction of their cost or a cheaper typ run.

Three cuts were measured on a 12.75 us slice of the typ tone deck of the
netlist before item 41, outside the project, and not taken: breakpoints
every 2 ns in the guard windows (19.8 against 21.9 CPU s per us),
xtrtol=3 (18.1) and both together, which stopped with a time step too
small at 7.02 us in a comparator decision. In the offset bench a reltol
of 1e-4 in place of 1e-5 took 40% less CPU, but a slow_cold sample
stopped with a time step too small at 22.3 us, and a shorter trial
strobe (40 ns high in place of 120 ns) gave the same figures for the
same CPU. Most of the offset bench's points sit in the first nanosecond
after each strobe edge and in a slow settling of the latch from 200 ns
after it, which reltol 1e-5 follows. Not mended: the cost of the typ runs
is the phase generator's (design review LR-14), and macro_cpu stays
pending.

43. CI run time: the residual rows apart from the trim's
--------------------------------------------------------

Item 42 left the typ 30 mVpp run starting 43 minutes into the sign-off
run, behind the 60 offset samples and the three idle runs. The total CPU
of the sign-off run was also close to what 8 cores give in 100 minutes,
so both the samples ahead of that run and the cost of the runs had to
fall.

Fix, on the benches only:

- The offset bench takes a mode. The locked residual rows read the bench
  offset, which runs the search and then the trip point at the code that
  the search's own outputs hold after READY, with only the threshold
  held off through a mux. The own rows trim_lsb, trim_threshold and
  trim_step read the bench trim, which runs the same search with muxes on
  every control input and measures the codes either side of the final
  one, codes 12 and 20 and the threshold. The trim bench's samples
  therefore run after the 30 mVpp tone runs. Each bench takes its own
  search, so the two can end a sample on codes a step apart.
- The trials run on the search's own 1 MHz clock, so the comparator
  resets for 500 ns before each decision as in the macro, in place of a
  4 MHz trial clock with 130 ns of reset. The memory of item 41 follows
  the reset time: typ sample 1 gave a residual of 0.77 mV with the old
  bench, 0.23 mV with the 4 MHz clock and the new bracket, and 0.02 mV
  with the 1 MHz clock (signoff sim offset).
- A trip point is found from a guess by deciding at the guess and
  walking away from it in doubling steps, one halving fewer than
  deciding at both ends of a bracket. The raw offset is the straight
  line through codes 12 and 20 at the balanced code 15.5, in place of a
  trial at code 16.
- The idle bench holds the step to its 10 ns print interval in place of
  0.5 ns: 37.593, 15.942 and 183.045 nA at typ, slow_cold and fast_hot
  (signoff sim idle) against 37.5, 16.0 and 181.9 nA, in 1.5 to 4 minutes
  in place of 13 to 20.

A residual sample then took 47 CPU s at typ, against 74 s with the
4 MHz clock and 180 s for the whole bench before, and a trim sample
about 180 s while it still measured code 16 (signoff sim, two samples
each, with other runs on the machine).

The whole-macro decks' guard breakpoints 2 ns apart in place of 1 ns
were tried and taken out again. Over 60 us of the typ tone deck (outside
the project) every line, strobe, comp and DET edge stayed within 0.1 ns,
the code and the V3 samples (within 0.01 mV) were the same, for 21%
fewer time points and 6% less CPU. But 2 ns apart puts a guard corner
1 ns after each clock edge, on the corner where the CLK source's 1 ns
ramp ends, which a corner must not do (the guard's own note in
`benches/ngspice.py`): in the night .ci/run the typ 30 mVpp run stopped
with a time step too small at 155.500 us, on a CLK falling edge, with
guard and source corners both at 155.501 us.

Tried on slices of this netlist's typ tone deck and not taken, each
against the 1 ns, 50 ns guard over the same 20 or 60 us: guard windows
of 30 ns (18% fewer points, but comp pulses of 2 to 6 ns during
calibration that the 50 ns windows do not show), no guard (stopped with
a time step too small at 7.014 us), 3 ns apart (stopped at 30.022 us),
xtrtol=3 with 2 ns apart (27% less CPU over 20 us, stopped at
33.022 us; with 30 ns windows the calibration ended a code away) and
xtrtol=2 with 2 ns apart (stopped at 22.022 us); and xtrtol=3 on the
slow_cold tone run on the view (stopped at 17.049 us). The stops with a
guard fell 22 ns after a rising CLK edge at typ, 0.7 ns before p1e
rises, and the one on the view 49 ns after it; their waveforms were not
read. A comparator tail of
2 um by 0.5 um in place of 0.5 um by 2 um let the offset bench run at
reltol 1e-4 in eight typ samples without a stop, but raised the trim
step to 2.43 to 2.53 mV and the threshold to 26 to 29 mV, and left the
time points of the typ tone run (17,660 against 17,597 over 20 us) and
of the slow_cold view run unchanged, so the comparator is not what the
whole-macro runs cost.

The clean-clone .ci/run of these benches with the guard still 2 ns apart
(the night .ci/run of 2026-12-26) ended SIGNOFF OPEN after 8,933 s. Its
60 residual samples ran to their ends by 22 minutes into the sign-off
run (at most 1.02, 0.48 and 1.02 mV at typ, slow_cold and fast_hot), so
the 30 mVpp runs started there, and its 60 trim samples ran to their
ends (trim_step at most 1.63, 1.38 and 2.42 mV). The machine ran the
same decks about 1.7 times slower per CPU second than the evening's (the
fast_hot view runs: 10.77 and 10.27 CPU s per us against 6.00 and 6.45),
so the typ whole-macro runs took about 130 minutes each. With the guard
2 ns apart the typ tone and quiet runs ran to their ends (2 trips per
period, 0 trips), the fast_hot tone run too (2 trips), and the slow_cold
tone run on the view stopped at 13.051 us, where it had run to its end
with the guard 1 ns apart in the evening .ci/run. Not mended: the typ
runs' cost, which neither the offset samples' order nor the guard
reaches, and the stops of item 40.
