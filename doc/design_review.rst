=====================
Naktone design review
=====================

The plan was reviewed before design work by reviewers who had no part in
it, and a second reading of the plan added two cases. Each finding below
gives the failing case, its severity, the fix, and the test or run that
covers it with its result. A result names the run that produced it. The word
pending means that the run does not exist yet.

1. Findings
===========

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - Terminations delayed by one clock leave the poles at a radius of
       1.06, and the filter rings with no tone.
     - serious
     - Terminations are damping capacitors that act without delay (reset
       every p1, joined during p2). Both couplings of each two-integrator
       loop carry the same sign, so each loop product is
       +ki*kj*z^-2/(1+z^-2)^2.
     - Ladder equations give a largest pole radius of 0.985. The
       integrators bench fits the ring of the INT2 and INT3 loop
       (loop_tau_us against 66.0 us). The quiet bench shows the trips.
       Results (integrators bench): the ring decays with 74.1 us at typ and 79.9 us at fast_hot, so the poles are inside the unit circle, but the decay is 12% slower than computed and the own row (66.0 us +- 10%) is pending. The quiet bench shows 0 trips at typ.
   * - DR-2
     - Exchanging a bank's plates reverses its 0.25 V of common-mode charge
       and drives the virtual ground to 0.85 V.
     - serious
     - The halves of a bank are crossed, never its plates. The top plate
       stays on the virtual ground and the MIM bottom plate on the output.
     - The integrators bench runs integrator2 over three pol periods and
       prints vg_cm_error_mv (limit 20 mV) and bank_error_pct (limit
       0.5%). Results (integrators bench): the common mode returns within 12.9 mV of VCMI at typ and 15.9 mV at fast_hot, met. The bank equation holds within 0.95% at typ and misses by 98% at fast_hot, so the row is pending. That figure was later replaced by the bank-return rows (LR-13). The bench's operating point fails at slow_cold.
   * - DR-3
     - The trim LSB and the threshold follow the comparator's I/gm, from
       0.7 mV at slow_cold to 2.8 mV at fast_hot.
     - serious
     - Input pair in weak inversion. One LSB is two bit-0 capacitors and
       the threshold is twenty.
     - The offset bench prints lsb_mv (own row 1.1 to 1.9 mV) and
       threshold_mv (own row 11 to 19 mV). Results (offset bench, 20 samples): LSB 1.07 to 1.49 mV at typ (one sample below the window, pending); threshold 15.5 to 16.3 mV at typ, met. Runs outside sign-off gave 1.59 to 1.73 mV and 17.7 to 18.5 mV at fast_hot, and five slow_cold samples stopped with a time step too small.
   * - DR-4
     - The calibration steps added to 27 us with the bias at its limit.
     - serious
     - The wait starts from a synchronised bias_ok.
     - The tone bench prints cal_done_us (limit 25 us): 11.5 us at typ in
       sign-off and at fast_hot in make corners, met. The slowbias bench
       holds bias_ok to 10.5 us at slow_cold: READY at 22.5 us, met (own
       row slow_bias_ready). The whole-macro tone run at slow_cold is
       pending.
   * - DR-5
     - Banks keep their charge through power-down, and the slowest pole
       needs 64 us to forget it.
     - serious
     - While cal is high the virtual grounds sit on VCMI and the outputs on
       VOCM, and the bank lines keep cycling, so every bank is reset.
     - The quiet bench pre-charges every bank half to 0.3 V before enable.
       Result at typ (quiet bench): 0 trips, met. The other corners are pending.
   * - DR-6
     - With EN tied to VDD the search never resets.
     - serious
     - The logic is reset while EN or bias_ok is low, and unused states
       return to reset.
     - The startup bench ramps the supply with EN tied high. The logic
       bench from random register states is pending. Result: the startup bench shows the bias within 5% in 0.12 us at most after the ramps and after EN at the three corners. The search's own reset under a supply ramp is not simulated yet.
   * - DR-7
     - A free-running clock at the flops costs about 450 nA in power-down.
     - serious
     - One clock gate enabled by EN ahead of every flop.
     - The idle bench runs the gate-level logic as transistors with CLK
       running, at 27 C at each corner's process and supply. Result
       (idle, night .ci/run of 2026-12-26): 37.6, 15.9 and 183.0 nA at
       typ, slow_cold and fast_hot, with the search's supply switched off
       (design failures 38 and 41).
   * - DR-8
     - The CPU budget of the whole-macro runs did not close.
     - serious
     - No delay chains, nine whole-macro runs, measured run times.
     - CPU seconds per simulated microsecond are recorded in the README.
       Result: missed. In the sign-off run of this netlist a 263.25 us
       run takes 17.19 CPU s per us at typ on transistors and 6.13 and
       5.89 at slow_cold and fast_hot on the timed view of the phase
       generator (section 5), and that sign-off run took 83 minutes on 8
       cores. Pending (macro_cpu).
   * - DR-9
     - Delay chains for the non-overlap gap cost leakage and time points.
     - serious
     - A few cells with a capacitive load set the gap.
     - The phases bench prints gap_min_ns (own row, at least 10 ns).
       Results (phases bench): 19.3 ns at typ, 31.1 ns at slow_cold and 13.2 ns at fast_hot, met.
   * - DR-10
     - Transmission gates at 0.6 V sit in a dead band at slow_cold.
     - serious
     - Gates sized at slow_cold (nMOS 6 um, pMOS 12 um).
     - The tgate bench sweeps the gate from 0.45 to 0.75 V in a transient.
       Results (tgate bench): at most 0.79 kOhm at typ, 16.6 kOhm at slow_cold and 0.28 kOhm at fast_hot against an own limit of 20 kOhm, met. The gate was widened after the first size reached 49.7 kOhm at slow_cold.
   * - DR-11
     - A 60 ns loop time constant does not settle to 0.1% in 450 ns.
     - minor
     - Loop crossover of at least 22 Mrad/s at slow_cold.
     - The integrators bench prints settle_error_pct at the end of p2 (own
       row, at most 0.1%). Results (integrators bench): 0.000% at typ, met, and 0.26% at fast_hot, missed and pending. Slow_cold is pending with DR-2.
   * - DR-12
     - VCMI from I*R leaves the tail in triode at fast, hot and 1.08 V.
     - minor
     - VCMI from a replica of the input pair and tail.
     - The operating point at the fast, hot, 1.08 V crossing is pending.
   * - DR-13
     - reltol=1e-4 slows the simulator.
     - minor
     - The whole-macro and integrator benches run gear integration at the
       default reltol. The offset and phase benches keep 1e-4 as a
       convergence setting.
     - A scratch run of the ladder took 74 s at the default reltol and 98 s
       at 1e-4, with the same V3 amplitude within 0.5%.
   * - DR-14
     - Five decisions leave up to one LSB, which exceeds 2 mV at 2.8 mV
       per LSB.
     - minor
     - The LSB window of DR-3.
     - The offset bench prints residual_mv over 20 samples. Results: at most 1.11 mV at typ over 20 samples, met. A run outside sign-off at fast_hot left 2.02 mV for one sample of 19.
   * - DR-15
     - Odd and even integrators integrating on opposite phases halve the
       loop delay, and the poles leave the unit circle (radius about 1.03).
     - serious
     - Every integrator samples on p1 and integrates on p2. The banks
       change in the gap between p1 and p2.
     - The ladder equations with one clock per coupling give a radius of
       0.985. The quiet bench and the loop decay run cover the circuit.
   * - DR-16
     - A detector that trips on every clock holds DET high, so counting DET
       edges scores zero trips in the quiet window.
     - serious
     - A trip is one comparator decision above threshold. The benches read
       DET once per clock, in the middle of the clock.
     - A unit test of the trip counter feeds a DET that is high on every
       clock and expects four trips per tone period.

2. Review of the first cut
==========================

The first cut of the whole macro at typ was reviewed by reading its
netlists, benches and the tone waveform, with operating-point runs of the
bias and op-amp, a numerical model of the integrator equations and profiled
slices of the whole-macro deck. Its findings and the runs that cover them
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - LR-1
     - bias_ok rests near its threshold at slow_cold, so it stays low in
       about 40% of dies and READY never rises.
     - serious
     - M25 sits on four R1 units instead of two. At the final point it
       sinks about 0.3 I against 0.575 I from M24, a surplus of 1.9. On
       the way up it trips at no less than 34% of the final current (the
       startup bench's lowest ok_fraction is 0.41, 0.48 and 0.55 at typ,
       slow_cold and fast_hot, and 0.34 to 0.58 at the four crossings). A
       ratio detector in a second bias cell (design failure 19) was not
       needed.
     - bias_ok bench, own row bias_ok_level over 100 samples at every
       corner (signoff sim bias_ok): high in all 300, detector node 0.945
       to 0.962 VDD, met. At the four crossings (make crossings, 5 samples
       each) it is high in all 20. The first-cut bias was low in 5 of 20
       samples at slow_cold.
   * - LR-2
     - The bank reset opens the op-amps' differential loop, and an op-amp
       offset leaves charge on the banks at slow_cold.
     - serious
     - An idle-bank reset (each bank reset only while the other holds the
       op-amp in feedback) was built with the race-free phase generator
       of design failure 18, not in the macro.
     - In that build, 2 mV in series with one op-amp input left 2.29 to
       2.30 mV on the banks at the three corners, against 54 mV with the
       first-cut reset at slow_cold. Pending.
   * - LR-3
     - The transistors' centre gain is 7.8 dB against 6.0 dB from the
       equations.
     - serious
     - Early lines for the virtual-ground switches (design failure 20),
       now in the macro: a latch cleared once p1e has fallen while p1 is
       high, and set at the fall of mid1, gates each bank line for the
       virtual-ground nMOS.
     - Bankreturn bench, own rows bank_return_int2 and bank_return_int3:
       0.99975 and 0.94101 at typ, met. At slow_cold 0.99845 and 0.94018
       since VOCM moved to 0.6 V (design failure 33), and at fast_hot the
       run stopped near a clock edge, both pending. The own row
       centre_gain holds the transistors' centre gain to 5.5 to 6.5 dB.
       It is 5.91 dB at typ in the tone run of the last .ci/run, and the
       other corners are pending with the whole macro.
   * - LR-4
     - The trim step follows the StrongARM pair's I/gm over the corners.
     - serious
     - A trim by charge injection on sampled gate nodes, not in the macro
       (design failure 21).
     - Offset and trim benches at the 0.6 V common mode, 20 samples a
       corner (the clean-clone .ci/run of the night of 2026-12-26), with
       the half step of calibration and wider input switches (design
       failure 41): residual within 1.02 mV at every corner; LSB 0.90 to
       1.00 mV and threshold 10.0 to 10.9 mV at slow_cold, missed.
       Pending.
   * - LR-5
     - VOCM is VDD/2, not 0.6 V.
     - serious
     - VOCM is the input's common mode, taken from INP and INN by two
       matched 219 kOhm rhigh resistors onto the 2 pF VOCM capacitor,
       each behind a transmission gate that opens in power-down. The
       tone arrives at 0.6 V at every supply, so VOCM does too, and the
       divider's 2.7 uA is gone. The input then sees 438 kOhm across it,
       0.5% of the tone through its 1 kOhm source. A pnpMPA reference in
       a second bias cell (design failure 19) was not needed.
     - Own row vocm_level over 100 samples at every corner (signoff sim
       bias_ok, inputs 50 mV apart): 0.5994 to 0.6020 V, met (RV-9). At
       the four crossings, before the input switches and with equal
       inputs, 0.600 V. The run that the review names, integrator1 alone
       at 1.08 and 1.32 V, was not made, because VOCM now equals the
       input's common mode by construction.
   * - LR-6
     - VCMI is too low at the hot 1.08 V crossings.
     - minor
     - None yet. The stability bench now reads the op-amp's gain at DC
       between -0.2 and +0.2 V of differential output, and the own row
       opamp_gain asks for 60 dB. The replica that sets VCMI is not
       changed.
     - Stability bench (signoff sim stability): 66.97, 67.75 and 65.14 dB
       at typ, slow_cold and fast_hot, met. At the crossings 53.73 dB
       with VCMI at 0.191 V (fast_hot at 1.08 V) and 58.36 dB with VCMI
       at 0.180 V (slow_cold at 85 C), missed. A run at reltol 1e-5 gave
       the same 66.97 dB at typ. Open.
   * - LR-7
     - The quiet bench passes a macro that never calibrates.
     - serious
     - The quiet bench fails when READY never rises and prints
       cal_done_us and the bank pre-charge before and at enable.
     - Quiet run at typ in the .ci/run of design failure 26: READY
       11.50 us after enable and 0 trips. The plates read 39.7 mV at the
       start and 0 mV at enable, because the power-down holds of design
       failure 22 discharge the banks before enable, so the run no longer
       starts from charged banks. A pre-charge that survives to enable
       (applied after the holds release) is still to be built. Open.
   * - LR-8
     - The startup bench passes a bias that never starts.
     - serious
     - The final current must be within 10% of the enabled value and
       bias_ok above 0.8 VDD in every case.
     - Unit tests with a dead bias fail as they must. Startup bench: 0.084
       us at typ, 0.120 us at slow_cold and 0.075 us at fast_hot, and 0.06
       to 0.11 us at the four crossings.
   * - LR-9
     - Phase margin was measured with an ideal bias.
     - serious
     - The stability bench instantiates the bias cell.
     - Stability bench: 79.0, 69.2 and 78.1 deg at typ, slow_cold and
       fast_hot, and 66.5 to 81.2 deg at the four crossings.
   * - LR-10
     - The tone bench is not at the worst sampling phase.
     - minor
     - The tone bench prints the V3 amplitude, its worst-phase sample
       (amplitude times cos 45 deg) and the margin over the 19 mV top of
       the threshold window.
     - Tone run in the .ci/run.
   * - LR-11
     - DET is read less than 1 ns before its edge.
     - minor
     - DET is read on the rising clock edge, half a clock after the
       falling edge on which it changes.
     - Unit tests of the reading phase.
   * - LR-12
     - The residual offset is not gated at slow_cold and fast_hot.
     - serious
     - Own row residual_corners over 20 samples at every corner.
     - Pending. The offset bench at reltol 1e-5 finished all 20 samples
       at each corner (design failure 27): worst residual 1.23 mV at typ,
       and with the inputs at 0.6 V (design failure 29) 2.48 mV at
       slow_cold (3 of 20 over 2 mV) and 2.02 mV at fast_hot (1 of 20).
       The causes are in design failure 30. At typ, 18 of the 19 samples that also finished at
       xtrtol 1 gave the same residual, and sample 20 differs by
       0.125 mV, more than the 0.1 mV asked, by one bisection step.
   * - LR-13
     - The bank-equation figure cannot see the -z^-2 return.
     - minor
     - A bank-return bench was built with the race-free phase generator,
       and its rows bank_return_int2 and bank_return_int3 replace the
       bank_equation row, whose figure is no longer printed.
     - bankreturn bench in sign-off: 0.99975, 0.99972, 0.99967 (integrator2)
       and 0.94101, 0.94099, 0.94108 (integrator3) at typ, slow_cold and
       fast_hot, met.
   * - LR-14
     - The whole-macro run costs an hour of CPU behind breakpoints.
     - serious
     - The cause of the breakpoints is the step control's charge
       tolerance (design failure 17). The race-free phase generator
       without breakpoints cost more and stopped in long runs (design
       failure 18). A sweep of the charge tolerance showed that the kit's
       flip-flops and latches need 0.01 fC to switch correctly, which
       holds the step near 4 ps for a nanosecond after every logic event
       (design failure 23, the third recorded attempt).
     - Own row macro_cpu, pending at 15.7 CPU s per us. The tone and
       quiet runs now check that the bank lines keep their sequence and
       that every trim bit follows its decision.
   * - minor
     - Strobe inside the V3 droop, M9 beyond the model's length, wrong
       size comments, .ci/run with HOME unset and without matplotlib.
     - minor
     - .ci/run sets HOME when it is unset or empty and installs
       matplotlib. The others come with the race-free phase generator and
       the second bias cell.
     - .ci/run with an empty HOME.

3. Review of the changed design
===============================

The race-free phase generator, the idle-bank reset and the new trim were
reviewed by a reviewer who had no part in them and was given the
specification and the three changed designs only. The phase generator's
first cut had been built and measured on its own bench before the review.
The review found seven faults (trapezoidal integration stepping the counter
on both edges, the whole-macro run time, op-amp nodes and the phase
generator floating in power-down, a 27 ps reset overlap at the first
clock, the strobe falling with integrator3's bank release and a DAC reset
of the wrong polarity). Each was mended in that build and shown on its
benches, and none is in the macro, for the reasons of design failures 18,
19 and 21.

Two of the review's findings on power-down were later built into the first
cut's macro: p1, p1e and the straight bank lines are held high while EN is
low, each op-amp pulls its inputs and outputs to VSS, and the strobe and
the bank-line counter wait for the start flop (RV-3). With these and a
1 TOhm rshunt for the standard cells' stack nodes, the whole-macro
operating point converges at slow_cold (RV-4, design failure 22). The
transient at slow_cold then stopped with a time step too small 51 ns after
a clock edge at 38 us, just past the breakpoint windows of the first-cut
phase generator.

4. Review of the bias change
============================

The bias change of LR-1 and LR-5 (M25 on four R1 units, VOCM from the
input's common mode) was reviewed by a reviewer who had no part in it and
was given the specification, the architecture, the earlier findings and the
changed netlists. The change had already been built and run on the bias
benches. The reviewer ran the bias cell, a flip-flop and the comparator
alone, and no whole-macro deck. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - RV-8
     - A 100 us supply ramp with EN tied high. bias_ok follows the bias
       current alone, so it rises once the current passes its trip point,
       at a VDD of 0.54 V at typ, 0.63 V at slow_cold and 0.47 V at
       fast_hot (0.78, 1.00 and 0.66 V with the detector on two R1
       units). The kit's flip-flops toggle there, so the search decides
       at 0.55 to 0.75 V and keeps its code at full supply. The comparator
       alone at 0.60 V (typ) and 0.55 V (fast_hot) moved its trip point by
       up to 9.5 mV or did not decide, against 0.5 mV at 0.87 V.
     - serious
     - A supply detector in the bias cell holds the current detector's
       output low until the supply is up. A pMOS diode, five and a half R1
       units and an nMOS diode carry a current that a mirror compares with
       half the bias current, so the trip is VSG + VGS + 2.75 times the
       core's voltage on R1. The diodes fall and that voltage rises from
       slow_cold to fast_hot by about the same 120 mV. Shorting the half
       unit once the supply is up gives the hysteresis. It adds 3.4 uA at
       typ while enabled and 0.16 nA in power-down.
     - Supply_trip bench (signoff sim supply_trip, 100 us ramp, 20
       samples): 0.886 to 1.015 V at typ, 0.903 to 1.021 V at slow_cold
       and 0.888 to 1.026 V at fast_hot, against the own row supply_trip
       of 0.9 to 1.05 V, so one sample at typ and one at fast_hot miss
       (design failure 32). Without mismatch 0.976, 0.985 and 0.984 V.
       Open.
   * - RV-9
     - The vocm_level row cannot fail, because one source drives both
       inputs.
     - minor
     - The bias_ok bench drives the inputs 50 mV apart, so the resistors'
       mismatch and the input switches show on VOCM.
     - bias_ok bench, 100 samples a corner: 0.5995 to 0.6004 V at typ,
       0.6009 to 0.6020 V at slow_cold, 0.5994 to 0.6003 V at fast_hot.
       The run that LR-5 names (integrator1 at 1.08 and 1.32 V) was not
       made.
   * - RV-10
     - INP, R2, R3 and INN stay connected in power-down, so a differential
       input draws 102 to 104 nA per 50 mV from the driver, and the
       architecture allows no resistor path in power-down.
     - minor
     - A transmission gate (1u nMOS, 2u pMOS) between each input and its
       resistor opens while EN is low, and a minimum nMOS holds VOCM at
       VSS, as the divider did.
     - Idle bench at typ with the inputs 50 mV apart (signoff sim idle):
       0.15 nA into INP and 0.13 nA into INN, and 56.7 nA from the
       supply, met.
   * - RV-11
     - The schematic gave the trip point as about 20% of the final
       current and the startup figures gave 41%.
     - minor
     - The trip depends on nbias alone, so on how the current rises. The
       schematic now gives only the surplus at the final point.
     - Startup bench, lowest ok_fraction on enable: 0.41, 0.48 and 0.55 at
       typ, slow_cold and fast_hot. Reviewer's runs on the 100 us ramp:
       0.28, 0.48 and 0.20.

5. Review of the timed view
===========================

The timed view of the phase generator was reviewed twice by reviewers who
had no part in it. Both reviews were made of its first cut, after it had
been built and run, which is later than the plan asked. The first
reviewer's brief reached it without its text (a command in the brief was
not expanded), so it worked from the repository alone; the second was
given the specification and the changed design. Their findings are
listed below; one further finding of the first review did not apply to
the built view, and its text was not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - V-1
     - The logic reads p1, p1b, p1e and p2 back through an
       analog-to-digital bridge, which sees a crossing only at the next
       time point, so the logic that they clock lags the transistors by
       a time step.
     - serious
     - Those four lines are also copied in the logic from their driver's
       input, with the driver's own delay.
     - Views bench (signoff sim views): worst paired-edge difference
       0.069 ns at slow_cold and 0.025 ns at fast_hot, against 0.1 ns.
   * - V-2
     - A slow net crosses VDD/2 sooner after its cause than half of its
       own ramp, so the fitted delay of the next cell was negative at
       fast_hot.
     - serious
     - The bridge of such a net ramps faster, until no event precedes
       its cause; a delay is never below 1 ps.
     - Views bench at fast_hot: the worst difference fell from 0.103 ns
       to below 0.03 ns.
   * - V-3
     - p1b and p2b, which drive most of the switch gates, were not among
       the compared pairs.
     - serious
     - The pairs p1b to p1 and p2b to p2 on both edges were added.
     - Views bench: compared at every corner. Their order flips within
       picoseconds between the views, which the first measurement paired
       a clock apart (design failure 36).
   * - V-4
     - Comparisons from enable include the clock gate's first edge,
       which depends on EN's capture, not on the view.
     - minor
     - Every comparison starts at the first gclk edge after enable; EN's
       capture is bisected on the transistors by the capture bench.
     - Capture bench (signoff sim capture): a CLK edge captures EN only
       when EN leads it by at least 0.113 ns at typ and 0.076 ns at
       fast_hot, so the long runs' enable, 250 ns before the next edge,
       has 249.9 ns of margin.
       At slow_cold the bisection stopped with a time step too small
       (design failure 37). Pending at slow_cold.
   * - V-5
     - XSPICE gates pass a pulse shorter than their delay, where a
       transistor gate swallows it.
     - minor
     - Every primitive has inertial delays.
     - Views bench: 0 missing pairs and 0 sequence errors at slow_cold
       and fast_hot. No run with transport delays was made to compare.
   * - V-6
     - The README gave the long runs as 262 us, which the bench no
       longer ran.
     - minor
     - The README gives the bench's own length: 263.25 us, ending
       260.5 us after enable.
     - Tone and quiet benches: stop_us printed by every run.

6. Findings of the corners review
=================================

The findings of the review of the corners work (RV2-1 to RV2-5 and
LR-14) and of the review of the timed view in the plan (TV-1 to TV-5)
stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - RV2-1
     - bias_ok never rises at ss, 85 C and 1.08 V where the supply
       detector trips above the supply.
     - serious
     - Not found. A third attempt (design failure 34) cut the string to
       2.5 units: the trip then held below 1.05 V at every corner run,
       but fell to 0.73 to 0.84 V at fast_hot.
     - supply_trip at ss, 85 C, 1.08 V, 20 samples (make crossings):
       0.970 to 1.102 V with wcs passives (12 over 1.05 V), 1.005 to
       1.137 V with typical (17 of 19 over; one stopped), 1.046 to
       1.179 V with bcs (19 over). There the startup bench's bias_ok
       never rose on its 10 us ramp, and bias_ok_level was missed in 4 of
       5 samples with bcs passives. Open.
   * - RV2-2
     - VCMI follows VDD, and the op-amp's gain falls below 60 dB at the
       hot 1.08 V crossings.
     - serious
     - Not found. The attempt of design failure 34 (VCMI from a VGS and
       a resistor drop, a wider pair) gave 62.6 and 65.1 dB there, but its
       stability bench's operating point failed at slow_cold.
     - stability (make crossings): 53.73 dB at ff, 85 C, 1.08 V; 58.36,
       53.08 and 45.34 dB at ss, 85 C, 1.08 V with wcs, typical and bcs
       passives, VCMI 0.13 to 0.19 V. Open.
   * - RV2-3
     - The trim step and threshold collapse at slow_cold.
     - serious
     - Not found. A first cut of a charge trim on sampled inputs
       (design failure 35) put the step and threshold in their windows at
       slow_cold but left residuals of 4.02 mV at every corner.
     - Offset bench in the sign-off run, 20 samples a corner: LSB 0.79
       to 0.89 mV and threshold 8.7 to 9.1 mV at slow_cold (missed),
       residual 2.48 mV at slow_cold and 2.02 mV at fast_hot (missed).
       Open.
   * - RV2-4
     - The quiet run no longer exercises the bank reset.
     - minor
     - The quiet run puts two periods of the 100 mVpp tone on the
       inputs from 1 us after enable, while cal is high, and fails when
       V3 holds more than 5 mV at the first sample after READY. The
       burst reaches the banks only if the reset does not hold them; a
       run with a broken reset was not made.
     - Quiet bench in the sign-off run of this netlist: V3 held 0.01,
       0.00 and 0.00 mV at READY at typ, slow_cold and fast_hot, met.
   * - RV2-5
     - A comparator that never fires passes the quiet run.
     - minor
     - The quiet run fails when all five search bits end equal, and
       prints the trim code.
     - Quiet bench in the sign-off run: codes 15, 15 and 16 at typ,
       slow_cold and fast_hot, met.
   * - LR-14
     - The whole-macro run cost.
     - serious
     - At typ every cell stays at transistor level; at slow_cold and
       fast_hot the phase generator is the timed view (section 5).
     - macro_cpu in the sign-off run: 17.19 CPU s per us at typ, 6.13 at
       slow_cold and 5.89 at fast_hot (view), every whole-macro run to
       its end. Open while above 2.3.
   * - TV-1
     - An absolute edge tolerance tests the wrong thing.
     - serious
     - The views are compared on paired-edge spacings within 0.1 ns
       with the real switch loads, and every long run holds its own
       spacings to the phase rows (tone_ and quiet_ rows).
     - Views bench and the long runs' line rows, at every corner.
   * - TV-2
     - The charge benches would leave the product netlist.
     - serious
     - Integrators and bank return stay at transistor level at every
       corner. Their stop at fast_hot is not mended yet; delay cells
       without stack nodes let both finish there (design failure 37).
     - Integrators and bankreturn at fast_hot: pending on this netlist.
   * - TV-3
     - Every long run enabled on a CLK edge.
     - minor
     - The long runs enable in the middle of CLK low; the capture bench
       bisects EN's boundary.
     - enable_margin row: 249.9 ns at typ and fast_hot; not measured at
       slow_cold (design failure 37).
   * - TV-4
     - The view draws none of the phase generator's internal current.
     - minor
     - active_current is complete at typ only; the README says so for
       the view corners.
     - Tone bench at typ, all transistors.
   * - TV-5
     - 5 CPU s per us at slow_cold is out of reach.
     - minor
     - The slice first, then the whole run.
     - A 0 to 40 us slice at slow_cold on the view cost 7.5 CPU s per
       us; the whole runs cost 6.13 and 5.89 at slow_cold and fast_hot,
       plus about 215 CPU s each to build the view.
