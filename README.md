# Naktone

Naktone is a 250 kHz wake-up tone detector macro for a duty-cycled
power-management chip on IHP SG13G2 (1.2 V LV devices). A sixth-order
pseudo-2-path switched-capacitor band-pass filter clocked at 1 MHz and
centred at fs/4 feeds a StrongARM comparator. At every enable a
successive-approximation search trims the comparator's offset with its
inputs shorted, then adds a 15 mV threshold, and DET reports each trip.

## 1. Block diagram

The signal chain and its control are shown below.

```
 INP/INN --1k-- INT1 (V1) --> INT2 (I2) --> INT3 (V3) --> comparator --> offset search --> DET, READY
                  ^  |          ^   |          |              ^  trim[4:0], cal, thr
                  +--+----------+   +----------+              |
 CLK --> clock gate --> phase generator --> p1 p2 p1e p2e, bank lines, strobe
 EN  --> bias (constant-gm, start-up, current and supply detectors, bias_ok) --> ib1..ib3, VCMI
 INP/INN --> bias (common mode) --> VOCM
```

bias_ok, which releases the offset search, is asserted once the bias
current has passed its trip point and VDD has passed about 0.98 V. The
supply detector compares a diode and resistor string with half the bias
current, so its threshold holds across the corners, and it has 11 to 39 mV
of hysteresis.

VOCM is the input's common mode, taken from INP and INN by two matched
219 kOhm resistors behind switches that open in power-down. The op-amp
outputs, the bank resets and the comparator's calibration therefore sit at
the tone's 0.6 V at every supply.

Every integrator samples on p1 and integrates on p2 into one of two
capacitor banks. A bank is reconnected with its halves crossed on every
second use, so each integrator obeys y[n] = -y[n-2] + k x[n-1] and the
ladder's 10 kHz low-pass edge maps to 250 kHz +- 10 kHz. The couplings are
2/32, 4/32 and 8/32 of a 32-unit bank (20 fF units), and the two
terminations are 2-unit damping capacitors that act without delay.

The ports are listed in the table below. DET and READY drive 10 fF in every
testbench.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 1 MHz clock, 50% duty, may run while EN is low |
| EN | input | asynchronous enable, low for power-down |
| INP, INN | input | differential tone, common mode 0.6 V |
| DET | output | high for one clock after each trip, once READY |
| READY | output | calibration done |

## 2. Results

The table below holds each row of the specification, its limit, the figure
reached, the corner and the source of the figure. Every figure is from the
schematic (transistors with estimated wire loads). The figures come from
the last `.ci/run` on a clean clone, whose netlists are those of this
version, and the outside-sign-off figures from `signoff sim
signoff/naktone.toml BENCH --corner CORNER` runs named where they
appear. Rows marked pending are listed in `signoff/pending` with their
reasons.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| detect_typ | at least 1 trip per tone period | 2 trips | typ | schematic | tone |
| detect | at least 1 trip per tone period | 2 trips at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | tone |
| quiet | 0 trips | 0 trips at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | quiet |
| calibration_time | at most 25 us | 11.5 us at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | tone |
| bias_startup | at most 10 us | 0.073 us, 0.123 us, 0.086 us | typ, slow_cold, fast_hot | schematic | startup |
| residual_offset | at most 2 mV | 1.23 mV, worst of 20 samples | typ | schematic | offset |
| phase_margin | at least 55 deg | 79.0 deg, 73.4 deg, 78.1 deg | typ, slow_cold, fast_hot | schematic | stability |
| stopband | at least 40 dB | not built (pending) | every corner | model | response |
| gain_agreement | at most 1 dB | not built (pending) | every corner | model | tone |
| active_current | at most 250 uA | 138.3 uA | typ | schematic | tone |
| powerdown_current | at most 200 nA | 56.9 nA | typ | schematic | idle |
| logic_bench, logic_reset | 0 | not built (pending) | typ | logic | logic |
| flow_violations, flow_slack | 0, at least 0 ns | not built (pending) | typ | layout | flow |
| detect_30mv (stretch) | at least 1 trip per tone period | not measured, the run stopped with a time step too small at 255.0 us | typ | schematic | tone |
| duty_current (stretch) | at most 5 uA | 1.43 uA | typ | schematic | tone |

The whole macro was also run at the other corners with `make corners`
targets, outside sign-off, on 2026-12-23. The fast_hot runs used the netlist
before the power-down holds of section 4 (commit 76bfa80), and the slow_cold
runs the netlist with the holds but before the strobe was gated by the start
flop (commit 217e3c4). The table gives what those runs printed.

| Run | fast_hot | slow_cold |
|---|---|---|
| tone, 100 mVpp | 2 trips per period, READY 11.50 us after enable, 210.2 uA, V3 worst-phase sample 98.6 mV, centre gain 8.9 dB, 17.3 CPU s per us | stopped with a time step too small at 38.05 us |
| tone, 30 mVpp | stopped with a time step too small at 136.0 us | stopped with a time step too small at 85.53 us |
| quiet | 0 trips, READY 11.50 us after enable, 16.9 CPU s per us | stopped with a time step too small at 38.05 us |

With this version (early virtual-ground lines, strobe gated, comparator
held in power-down), the fast_hot tone run at 100 mVpp stopped with a time
step too small at 87.51 us, 13 ns after a falling clock edge.

The `.ci/run` of commit d0d4026 (this version before the comparator's
power-down devices were moved to the end of its netlist) gave at typ: 2
trips per period at 100 and 30 mVpp, READY 11.50 us after enable,
137.9 uA, a centre gain of the transistors of 5.94 dB (7.8 dB before the
early virtual-ground lines), a V3 worst-phase sample of 70.1 mV, 0 trips
in the quiet run and 18.6 CPU s per us. Its offset bench lost 2 of 20
samples to a time step too small and read 2.02 mV in one (design failure
26), so that run ended SIGNOFF FAIL. The quiet run's bank pre-charge no
longer reaches enable (39.7 mV at the start, 0 at enable), because the
plates are now tied to VCMI and the op-amp outputs in power-down.

The plot below is generated by `benches/plot_tone.py` from the tone bench's
run at typ in `.ci/run` (schematic). It shows calibration ending with READY
at 13.5 us of the run (11.5 us after enable) and, in the detection window,
V3 held for each clock with DET high for two clocks of every tone period.

![Tone bench at typ](doc/plots/tone_typ.png)

The held V3 samples in that window sit near 65 and 110 mV rather than at
90 mV each, so the bench's tone phase, chosen from the ideal ladder, is
about 15 degrees away from the worst sampling phase of the transistor
filter. The tone bench therefore prints the V3 amplitude, its worst-phase
sample (amplitude times cos 45 deg) and that sample's margin over the
19 mV top of the threshold window, so the figure no longer depends on the
phase. The tone and quiet runs also fail when a bank line leaves its
sequence or a trim bit differs from the comparator's decision on its
clock, and the quiet run fails when READY never rises.

The project adds its own rows for the windows that the design review asks
for. They are listed below in the same form. The integrators bench now
carries the 1 TOhm rshunt of the whole-macro deck, so its operating point
converges at slow_cold. At fast_hot it stops with a time step too small
near a clock edge (design failure 24), so it prints no figure there. The
loop run is rung by a burst after cal falls, and its decay is read from
the roots of a fourth-order recurrence on 40 held samples of V3 (design
failure 31). The typ figures are from `signoff sim signoff/naktone.toml
integrators --corner typ` on the present bench. The slow_cold loop figure
was refitted with the 40-sample fit on the waveform of the last
`.ci/run`, whose loop run still held 100 samples.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| residual_corners | at most 2 mV, 20 samples | 1.23 mV, 2.48 mV (3 of 20 over), 2.02 mV (1 of 20 over) (pending) | typ, slow_cold, fast_hot | schematic | offset |
| bias_ok_level | at least 0.8 VDD, 100 samples | 1.00 VDD in all 100, at each corner | typ, slow_cold, fast_hot | schematic | bias_ok (signoff sim) |
| vocm_level | 0.57 to 0.63 V, 100 samples | 0.5995 to 0.6004 V, 0.6009 to 0.6020 V, 0.5994 to 0.6003 V | typ, slow_cold, fast_hot | schematic | bias_ok (signoff sim) |
| supply_trip | 0.9 to 1.05 V, 20 samples | 0.886 to 1.015 V, 0.903 to 1.021 V, 0.888 to 1.026 V (pending, one sample each below 0.9 V at typ and fast_hot) | typ, slow_cold, fast_hot | schematic | supply_trip (signoff sim) |
| macro_cpu | at most 2.3 CPU s per us | 13.5 to 15.7 (pending) | typ | schematic | tone |
| slow_bias_ready | at most 25 us | 21.5 us, with bias_ok 10.4 us after enable | slow_cold | schematic | slowbias |
| trim_lsb | 1.1 to 1.9 mV | 1.40 to 1.48 mV | typ | schematic | offset |
| trim_threshold | 11 to 19 mV | 15.5 to 16.3 mV | typ | schematic | offset |
| bank_return_int2 | 0.999 to 1.001 | 0.99975, 0.99845 (missed), no figure (pending) | typ, slow_cold, fast_hot | schematic | bankreturn |
| bank_return_int3 | 0.94026 to 0.94214 | 0.94101, 0.94018 (missed), no figure (pending) | typ, slow_cold, fast_hot | schematic | bankreturn |
| vg_line_lead | at least 1.0 ns | 2.88 ns, 4.66 ns, 1.91 ns | typ, slow_cold, fast_hot | schematic | phases |
| vg_line_after_p1e, vg_line_before_p2 | at least 0 ns | 0.32 and 3.30 ns, 0.54 and 5.11 ns, 0.22 and 2.39 ns | typ, slow_cold, fast_hot | schematic | phases |
| vg_line_errors | 0 | 0 | typ, slow_cold, fast_hot | schematic | phases |
| phase_gap | at least 10 ns | 19.3 ns, 31.1 ns, 13.2 ns | typ, slow_cold, fast_hot | schematic | phases |
| tgate_ron | at most 20 kOhm | 0.79 kOhm, 16.6 kOhm, 0.28 kOhm | typ, slow_cold, fast_hot | schematic | tgate |
| virtual_ground | at most 20 mV | 13.7 mV, 21.2 mV (missed), no figure (pending) | typ, slow_cold, fast_hot | schematic | integrators |
| settling | at most 0.1% | 0.000%, 0.006%, no figure (pending) | typ, slow_cold, fast_hot | schematic | integrators |
| loop_decay | 59.4 to 72.6 us | 65.46 us, 62.27 us, no figure (pending) | typ, slow_cold, fast_hot | schematic | integrators |
| opamp_gain | at least 60 dB | 66.97 dB, 67.75 dB, 65.14 dB | typ, slow_cold, fast_hot | schematic | stability |
| centre_gain | 5.5 to 6.5 dB | 5.91 dB at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | tone |

The bankreturn bench runs integrator2 and integrator3 alone, each with
its real bias, phases and next-stage branches, resets the banks, charges
them with a four-clock burst and reads the held output for ten clocks. The
ratio of each held sample to the one two clocks before must be 1 for
integrator2 and 32/34 for integrator3 within 0.1%.

The slowbias bench runs the whole macro at slow_cold from enable to READY
with 3.5 pF added on the bias start-up node, which holds bias_ok back to
10.5 us after enable, the bias budget's limit. READY then rises 22.5 us
after enable (`signoff sim signoff/naktone.toml slowbias --corner slow_cold
-j 1`, at reltol 1e-4, 28.1 CPU s per us over 29 us). The last `.ci/run`
ran this bench at the default tolerance, and it stopped with a time step
too small at 18.05 us (design failure 28).

The offset bench runs at a relative tolerance of 1e-5 (design failure 27)
with the comparator's inputs and VOCM at 0.6 V (design failure 29), and
every one of its 20 samples at each corner finished. The runs gave an LSB
of 1.40 to 1.48 mV, 0.79 to 0.89 mV and 1.59 to 1.69 mV at typ, slow_cold
and fast_hot, and a threshold of 15.5 to 16.3 mV, 8.7 to 9.1 mV and 17.7
to 18.5 mV (typ from the last `.ci/run`, the others from `signoff sim
signoff/naktone.toml offset` at each corner). The locked residual and trim
rows take their samples at typ, where all are met. The residual is above
2 mV in 3 of 20 samples at slow_cold (2.48 mV at worst) and in 1 of 20 at
fast_hot (2.02 mV), and the LSB and threshold at slow_cold are below the
own windows (LR-4).

Other figures of the same runs at typ: the offset before trim spans -3.1
to +2.1 mV over 20 samples, the centre gain of the transistors over 200 to
260 us is 7.8 dB with the sampled V3 against the input amplitude, the
op-amps draw about 40 uA each, and the phase generator draws 5.4 uA with
its loads. The duty-cycled current assumes one 262 us burst, calibration
included, in every 26.2 ms, with the power-down current of the same run in
between.

## 3. Setting up and running

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and logic, then runs every bench at the typical corner and prints each row |
| `bash .ci/run` | installs the Python packages, builds everything and runs `make test` (pytest, then `signoff run signoff/naktone.toml`) |

`make typ` runs the benches side by side, one core each. `make corners`
runs every bench at the three corners of the locked limits, the
whole-macro benches included, with the slowed-bias run at slow_cold, and `make crossings` runs each block's
shortest bench at the crossings (section 5). `make layout` and `make response` stop
with a message, because the drawn integrator and the filter model are not
built yet.

The project needs the `signoff` tool, which judges every row of the
specification from the benches, with ngspice 45 (OSDI and d_cosim), xschem,
Icarus Verilog and Yosys as installed on this machine, and the IHP SG13G2
PDK under `$PDK_ROOT`. These tools come with the machine and are not served
by the package registries, so `.ci/run` checks for them and stops if one is
missing. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`.

## 4. Run times

The whole-macro transient of 262 us dominates the run time. Its deck holds
about 760 PSP transistors, and each time point costs about 11 to 17 ms. The
phase generator needs steps under about 1 ns for 50 ns after each clock
edge, so the benches place breakpoints there and let the steps grow in
between. The figures below are CPU seconds per simulated microsecond.

| Corner | CPU s per us | Run |
|---|---|---|
| typ | 16.8 to 17.6 | tone and quiet benches, 262 us each, in the last `.ci/run` |
| slow_cold | not measured: the run stops with a time step too small at 38 us | tone and quiet benches in `make corners` |
| fast_hot | 13.3 | 12.5 us slice of the tone deck |

The plan's budget is 10 CPU minutes per whole-macro run, about 2.3 CPU
seconds per microsecond. It is missed by about a factor of five at typ,
because the phase generator's cells see many short steps around each
edge and the kit's transistor model is costly per point (the design review's
DR-8). Sign-off therefore simulates the macro at typ only. The wall time of
a whole `.ci/run` on a clean clone on this 8-core machine was 77 minutes
(4625 s), of which the whole-macro runs at typ took about 75. The last
one took 91 minutes (5446 s in sign-off), because a second CI run shared
the machine for its first 20 minutes.

Where the breakpoints come from is now known: ngspice's charge tolerance
of 10 fC is more than a standard cell's internal node holds, so its step
control never sees a flip-flop switch (design failure 17). A race-free
phase generator run with a tolerance of 0.01 fC and no breakpoints cost
19 to 26 CPU seconds per microsecond and stopped in three of six long runs
(design failure 18), so it is not in the macro yet. Sweeping the tolerance
showed why the tight value is needed: at 1 fC and 10 fC a lone flip-flop
toggled twice or stuck, and even two latches on non-overlapping phases
missed or doubled a toggle in some runs (design failure 23).

The whole-macro operating point at slow_cold used to fail, because plates
and virtual grounds floated between open switches in power-down. p1, p1e
and the straight bank lines are now held high while EN is low, the op-amps
pull their inputs and outputs to VSS, and the deck sets a 1 TOhm rshunt
for the stack nodes inside the standard cells, which the OSDI models leave
without gmin. The operating point now converges, but the slow_cold tone and
quiet runs of `make corners` stopped with a time step too small at 38 us,
51 ns after a clock edge and just past the breakpoint windows (design
failure 24). The 30 mVpp tone run at fast_hot, on the netlist before these
holds, stopped at 136 us. With the strobe gated and the early
virtual-ground lines (the netlist of the .ci/run in design failure 26), a
quiet run at slow_cold outside sign-off reached 251.05 us before it
stopped in the same way. Read up to there, it had READY 11.50 us after
enable, no bank-line or search-bit error and no trip in 12 tone periods
from 200 to 248 us after enable. It ends 11 us short of the run, so it
gives no figure to the quiet row.

## 5. Crossings

`make crossings` runs each block's shortest bench once at the crossings
that the corners leave out: fast and hot at 1.08 V, slow and hot at 1.08 V,
and passives against transistors (ss at -40 C with bcs passives, ff at 85 C
with wcs passives, from `crossings/naktone_crossings.toml`). The benches
whose rows are all mismatch rows (bias_ok, offset) take 5 samples there,
the others none. The figures of one run of each are below. The startup,
stability, tgate and bias_ok runs are of the bias with VOCM from the input
but before its power-down switches (commit ea11533), the phases run of the
present phase generator, and the offset runs of the present comparator.

| Bench, figure | ff 85 C 1.08 V | ss 85 C 1.08 V | ss -40 C bcs | ff 85 C wcs |
|---|---|---|---|---|
| startup, settle_us | 0.114 | 0.114 | 0.104 | 0.068 |
| stability, pm_deg (worse loop) | 76.4 | 77.1 | 71.5 | 81.2 |
| stability, dc_gain_db | 53.73 (missed) | 58.36 (missed) | 66.14 | 67.60 |
| tgate, ron_max_kohm | 0.557 | 2.45 | 16.58 | 0.283 |
| phases, gap_min_ns | 18.4 | 29.6 | 31.1 | 13.2 |
| phases, vg_line_lead_ns | 2.71 | 4.50 | 4.66 | 1.91 |
| phases, vg_line_errors | 0 | 0 | 0 | 0 |
| bias_ok, bias_ok_ratio (lowest of 5) | 1.00 | 1.00 | 1.00 | 1.00 |
| bias_ok, vocm_v | 0.600 | 0.600 | 0.600 | 0.600 |
| offset, residual_mv (worst of 5) | 0.98 | 0.98 | 3.05 (missed) | 0.98 |
| offset, lsb_mv | 1.59 to 1.69 | 1.55 to 1.59 | 0.74 to 0.79 (missed) | 1.69 to 1.76 |
| offset, threshold_mv | 17.7 | 17.0 | 8.0 to 8.4 (missed) | 18.5 to 19.3 (missed) |

The stability runs' DC gain is from the bench with its DC segment, run on
2026-12-23 on the present bias. The gain misses are those of LR-6, because
VCMI falls to 0.19 and 0.18 V at the two hot 1.08 V crossings and the
input pair leaves saturation. The other misses are the trim and threshold
following the comparator's I/gm (LR-4) and the trim faults of design
failure 30. The residual stays on the
pending list under residual_corners. The LSB and threshold misses have no
row at the corners, because trim_lsb and trim_threshold take their samples
at typ.

## 6. Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias, op-amp, comparator, transmission gate |
| `spice/` | levels above the leaves: phase generator, branches, banks, integrators, filter, macro, co-simulation view of the logic |
| `rtl/` | the offset search in SystemVerilog |
| `synth/` | Yosys script and converter for the gate-level view of the offset search |
| `benches/` | testbenches and their measurement code |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `tests/` | unit tests of the measurement code, and planted faults |
| `doc/` | design review table and design failures |
