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
       0.5%). Results (integrators bench): the common mode returns within 12.9 mV of VCMI at typ and 15.9 mV at fast_hot, met. The bank equation holds within 0.95% at typ and misses by 98% at fast_hot, so the row is pending. The bench's operating point fails at slow_cold.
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
     - The tone bench prints cal_done_us (limit 25 us). The run with the
       bias slowed to 10 us is pending. Result at typ (tone bench): 11.5 us, met. The other corners and the run with the bias slowed to 10 us are pending.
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
       running. Result at typ (idle bench): 41.3 nA against 200 nA.
   * - DR-8
     - The CPU budget of the whole-macro runs did not close.
     - serious
     - No delay chains, nine whole-macro runs, measured run times.
     - CPU seconds per simulated microsecond are recorded in the README.
       Result: missed. One whole-macro run takes 15.7 CPU seconds per microsecond at typ, about 68 CPU minutes for 262 us, so sign-off simulates the macro at typ only (pending at the other corners). A whole .ci/run took 71.5 minutes on 8 cores.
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
     - Ratio detector: the pull-up sources 2I against a pull-down of about
       I/2, 4.6 to 4.9 times stronger at the operating point.
     - bias_ok bench, own row bias_ok_level over 100 mismatch samples.
       Result: bias_ok at VDD in 100 of 100 samples at typ, slow_cold and
       fast_hot (signoff sim, bias_ok bench, 100 samples at each corner).
   * - LR-2
     - The bank reset opens the op-amps' differential loop, and an op-amp
       offset leaves up to 170 mV on the banks at slow_cold.
     - serious
     - Each bank is reset to VCMI and VOCM only while the other bank holds
       the op-amp in feedback (lines ra and rb from the phase generator).
     - bankreturn bench, reset_residue_mv with 2 mV in series with one
       op-amp input: 2.29 mV at typ and fast_hot and 2.30 mV at slow_cold
       (the slow_cold figure from the bench deck run by hand), against 54
       mV with the old reset. Quiet at every corner with op-amp mismatch is
       pending, because the whole macro runs at typ only.
   * - LR-3
     - The transistors' centre gain is 7.8 dB against 6.0 dB from the
       equations.
     - serious
     - Early lines open the virtual-ground switches 2.8 to 5.1 ns before the
       output-side gates at every corner.
     - bankreturn bench at typ: integrator2 returns 1.0033 and integrator3
       0.9502 against 1.000 and 0.9412, so the own rows bank_return_int2
       and bank_return_int3 are pending (design failure 25). A scratch run
       with the early lines had given 0.99975 and 0.94096. The tone bench
       prints gain_tran_db: {GAIN}.
   * - LR-4
     - The trim step follows the StrongARM pair's I/gm, so no typical LSB
       fits 1.1 to 1.9 mV at every corner.
     - serious
     - None in the macro yet. A trim by charge injection on sampled gate
       nodes, whose step is a capacitor ratio times VDD, was built and
       reviewed, but its offset bench still misreads the first trial
       after the search, so it is not merged.
     - Offset bench with the first-cut comparator at typ over 20 samples:
       an LSB of 1.40 to 1.48 mV and a threshold of 15.52 to 16.27 mV. The charge-injection trim gave an LSB of 1.23 to
       1.54 mV and a threshold of 13.3 to 16.7 mV in five samples over the
       three corners. Pending.
   * - LR-5
     - VOCM is VDD/2, not 0.6 V, and moves INT1's virtual ground by 34 mV at
       the supply limits.
     - serious
     - VOCM from the emitter-base voltage of a pnpMPA plus the core's PTAT
       current, 0.589 to 0.609 V at ten operating points from 1.08 to
       1.32 V and -40 to 85 C.
     - Own row vocm_level (0.57 to 0.63 V, 100 samples). Result: 0.583 to
       0.618 V over 100 samples at each corner (bias_ok bench).
   * - LR-6
     - VCMI is too low at the hot 1.08 V crossings, and the op-amp gain
       falls to 57 to 59 dB.
     - minor
     - VCMI is a tap on the VOCM reference (0.343 to 0.356 V).
     - Scratch operating-point and AC runs with the bias cell: 63.9 dB at
       ss, 1.08 V, 85 C and 63.4 dB at ff, 1.08 V, 85 C, with the input
       pair 160 to 175 mV above saturation. The tail sits at its
       saturation knee at both crossings, which is open.
   * - LR-7
     - The quiet bench passes a macro that never calibrates.
     - serious
     - The quiet bench fails when READY never rises and prints
       cal_done_us and the bank pre-charge.
     - Quiet bench at typ in the .ci/run: {QUIET}.
   * - LR-8
     - The startup bench passes a bias that never starts.
     - serious
     - The final current must be within 10% of the enabled value and
       bias_ok above 0.8 VDD in every case.
     - Unit tests with a dead bias, a bias that does not restart and
       bias_ok at 0.75 VDD fail as they must. Startup bench: 0.68 us at
       typ, 0.78 us at slow_cold and 0.76 us at fast_hot.
   * - LR-9
     - Phase margin was measured with an ideal bias.
     - serious
     - The stability bench instantiates the bias cell.
     - Stability bench: at least 81.0 deg differential and 73.8 deg
       common-mode at the three corners, 79.1 and 72.2 deg at fast_hot with
       1.08 V and 80.6 and 69.9 deg at slow_cold with 85 C.
   * - LR-10
     - The tone bench is not at the worst sampling phase.
     - minor
     - The tone bench prints v3_amplitude_mv, v3_worst_mv (amplitude times
       cos 45 deg) and v3_worst_margin_mv over the 19 mV top of the
       threshold window, so the tone's phase no longer matters.
     - Tone bench at typ in the .ci/run: {V3}.
   * - LR-11
     - DET is read less than 1 ns before its edge.
     - minor
     - DET is read half a clock after the falling clock edge on which it
       changes.
     - Unit tests of the reading phase. The tone and quiet runs at typ use
       it.
   * - LR-12
     - The residual offset is not gated at slow_cold and fast_hot, and
       samples stopped with a time step too small.
     - serious
     - Own row residual_corners over 20 samples at every corner. The step
       failures came from trim capacitors left floating on pMOS-only
       switches and from latch nodes the step control could not see.
     - Own row residual_corners, pending: 0.02 to 1.23 mV at typ, up to 9.52 mV at
       slow_cold (with the new simulator settings) and 2.02 mV at
       fast_hot. The time-step failures of the first cut at slow_cold came
       from trim capacitors left floating on pMOS-only switches.
   * - LR-13
     - The bank-equation figure cannot see the -z^-2 return.
     - minor
     - Replaced by the bank-return bench.
     - Own rows bank_return_int2 and bank_return_int3, pending (LR-3).
       The bank_equation row is removed.
   * - LR-14
     - The whole-macro run costs an hour of CPU and hides a counter race
       behind breakpoints.
     - serious
     - Race-free phase generator (Johnson counter stepped as the lines go
       off), no breakpoint source, and a charge tolerance of 0.01 fC so
       that the step control sees the standard cells. Power-down holds
       every plate and op-amp node on a reference.
     - Own row macro_cpu (tone.cpu_s_per_us, at most 2.3). Result: missed.
       16 us slices take 22 CPU s/us at typ, 24 at slow_cold and 21 at
       fast_hot (scratch runs of the tone deck with rusage). Pending.
   * - minor
     - Strobe inside the V3 droop, M9 beyond the model's length, wrong
       size comments, .ci/run with HOME unset and without matplotlib.
     - minor
     - Strobe 60 to 90 ns into p1 (phases bench at the three corners), M9
       as four 10 um devices in series, comments corrected in the bias,
       HOME set by .ci/run when unset or empty, matplotlib installed.
     - Phases bench: ckc_delay_ns 74 at typ, 90 at slow_cold, 61 at
       fast_hot.

3. Review of the changed design
===============================

The race-free phase generator, the idle-bank reset and the new trim scheme
were reviewed by a reviewer who had no part in them and was given the
specification and the three changed designs only. The reviewer ran the
phase generator alone at the corners and the hot 1.08 V crossings and
recomputed the trim figures. The phase generator's first cut had been
built and measured on its own bench before the review. Its findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - RV-1
     - With the 0.01 fC charge tolerance and trapezoidal integration the
       Johnson counter steps on both edges and skips a bank.
     - serious
     - Gear integration in the sign-off configuration for every run.
       Every bench that carries the phase generator fails on a wrong line
       sequence.
     - Phases bench at the three corners: 0 line-state errors. The tone
       and quiet runs print bank_sequence_errors and search_bit_errors.
   * - RV-2
     - The whole-macro run costs far more than CI's aim.
     - serious
     - None found in this cut. The run time is recorded and pending.
     - Own row macro_cpu, pending (LR-14).
   * - RV-3
     - Without the old reset the op-amp inputs and outputs float in
       power-down.
     - serious
     - In power-down every virtual-ground line is on with both banks
       reset, and the op-amp pulls its outputs low.
     - The whole-macro deck's operating point converged at slow_cold with
       the second bias cell (16 us slice). With the first-cut bias
       restored it fails again, pending (design failure 14).
   * - RV-4
     - The phase generator alone fails its operating point at slow_cold.
     - serious
     - Nodes without a DC path (design failures 14 and 18): 1 Tohm from
       every node to ground for the stack nodes inside the cells.
     - Phases bench at slow_cold runs: gap 20.7 ns, 0 line-state errors.
   * - RV-5
     - At the first clock bank A's output reset and its output line
       overlap by 27 ps at fast_hot.
     - minor
     - The lines start one buffer after the resets drop.
     - Phases bench: reset_overlap_ns is 0 at the three corners, from
       enable on.
   * - RV-6
     - The strobe falls within 0.2 ns of integrator3's bank release.
     - minor
     - The strobe ends with p1e, 2.7 to 4.8 ns before p1.
     - Phases bench: ckc_lead_ns 2.7 at fast_hot, 3.3 at typ.
   * - RV-7
     - The DAC reset pMOS of the new trim is driven with the wrong
       polarity.
     - minor
     - In the charge-injection trim, which is not merged, the DAC reset
       pMOS is driven from OR(ck, dac).
     - The threshold appears (13.3 to 16.7 mV) in the five offset samples
       of that trim. Not in the macro yet.
