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
current has passed its trip point and VDD has passed the supply
detector's trip. The detector compares a diode and resistor string with
half the bias current. Its trip is 0.976, 0.985 and 0.984 V at typ,
slow_cold and fast_hot without mismatch, but it spreads with a sigma of
about 35 mV and rises when hot: over 20 samples it is 0.886 to 1.015 V at
typ and 0.888 to 1.026 V at fast_hot, and at ss, 85 C and 1.08 V it is
0.970 to 1.102 V with wcs passives and up to 1.179 V with bcs passives,
where most dies never raise bias_ok at a 1.08 V supply (section 5 and the
supply_trip row). It has 11 to 39 mV of hysteresis.

VOCM is the input's common mode, taken from INP and INN by two matched
219 kOhm resistors behind switches that open in power-down. The op-amp
outputs, the bank resets and the comparator's calibration therefore sit at
the tone's 0.6 V at every supply.

In power-down the offset search is cut from VDD by a pMOS switch, since
EN low resets it anyway, a small nMOS holds its supply at VSS, and
always-on gates hold its outputs at their reset levels (cal high, every
other output low). The phase generator stays powered and holds every
line at its power-down level. The delay capacitors of its p1 arm, whose
nodes sit at 0 V there, are thick-oxide pMOS, which draw no gate current.

Every integrator samples on p1 and integrates on p2 into one of two
capacitor banks. A bank is reconnected with its halves crossed on every
second use, so each integrator obeys y[n] = -y[n-2] + k x[n-1] and the
ladder's 10 kHz low-pass edge maps to 250 kHz +- 10 kHz. The couplings are
2/32, 4/32 and 8/32 of a 32-unit bank (20 fF units), and the two
terminations are 2-unit damping capacitors that act without delay.

The comparator is a StrongARM latch whose weak tail keeps the input pair
in weak inversion, and its trim puts capacitors of 1 to 16 units on one
or the other of the pair's drains. While the search runs, one more unit
sits on xn and lowers the trip point by half a code step, so the
search's last code below the trip leaves a residual within about half a
step either side instead of up to a whole step below. After calibration
that unit is held at VDD, off both drains. The weak tail also sets every current
of the regeneration, so the latch takes about 10 ns at typ and 20 ns at
slow_cold to decide, which is where the long runs stop (design failure
40).

The ports are listed in the table below. DET and READY drive 10 fF in every
testbench.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 1 MHz clock, 50% duty, may run while EN is low |
| EN | input | asynchronous enable, low for power-down |
| INP, INN | input | differential tone, common mode 0.6 V |
| DET | output | high for one clock after each trip, once READY; valid from 200 us after enable, because before then the filter's ring after calibration can trip it with no tone |
| READY | output | calibration done |

## 2. Results

The tables below give each row's figure at each corner and the run that
made it. All figures are from the schematic (transistors with estimated
wire loads); none is from an extracted layout or the filter model. The
timed view of the phase generator, on which the tone and quiet runs at
slow_cold and fast_hot are made, is a logic model of that one block with
its delays read from a transistor run at the same corner. At typ every
cell of every bench is at transistor level. At slow_cold and fast_hot the
tone and quiet benches simulate the phase generator as its timed view
(section 2.2), and every other bench keeps every cell at transistor level.
"night .ci/run" is the `.ci/run` on a clean clone of this netlist on
the night of 2026-12-26. Its sign-off run (`signoff run
signoff/naktone.toml`) is read here from its run folders, and most
figures are from it. Its offset, trim and idle benches are this
project's (design failure 43). Its whole-macro decks placed their guard
breakpoints 2 ns apart, where this project's place them 1 ns apart as
in the evening run; the two gave the same edges within 0.1 ns over
60 us at typ, but in long runs each stops at other times (design
failure 43), so both runs are quoted for those rows.
"evening .ci/run" is the `.ci/run` of the same circuit netlist on the
evening of 2026-12-25, with one offset bench for every trim figure, the
idle bench's step held to 0.5 ns and the guard 1 ns apart; it is named
where the night run gave no figure. ".ci/run" is the `.ci/run` of the
morning of 2026-12-25, on an earlier netlist whose comparator had a
second tail (design failure 40), input switches a quarter as wide and no
calibration half step (design failure 41); it is named for the benches
without the comparator (phases, capture, startup, bias_ok, supply_trip)
and where neither later run gave a figure. "sign-off run" is the
sign-off run made in the working tree on 2026-12-24 on the netlist
before the power-down change of design failure 38, named only where no
.ci/run gave a figure. "signoff sim" is one bench of this netlist run
with `signoff sim signoff/naktone.toml BENCH --corner CORNER`. Rows
marked pending are in `signoff/pending` with their reasons, and only
SIGNOFF PASS is signed off.

### 2.1 Rows of the specification

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| detect_typ | at least 1 trip per tone period | 2 trips (night); stopped at 149.031 us (evening, pending) | | | tone, night and evening .ci/run |
| detect | at least 1 trip per tone period | as detect_typ (pending) | stopped at 13.051 us (view, night); 2 trips (view, evening) | 2 trips (view, night); stopped at 69.023 us (view, evening) | tone, night and evening .ci/run |
| quiet | 0 trips | 0 | stopped at 94.047 us (view, night) and 66.050 us (view, evening) (pending) | 0 (view) | quiet, night and evening .ci/run |
| calibration_time | at most 25 us | 11.75 us (night); no figure, run stopped (evening, pending) | 11.75 us (view, evening); run stopped (night) | 11.75 us (view, night) | tone, night and evening .ci/run |
| bias_startup | at most 10 us | 0.073 us | 0.123 us | 0.086 us | startup, night .ci/run |
| residual_offset | at most 2 mV, 20 samples at every corner | 1.02 mV | 0.48 mV | 1.02 mV | offset, night .ci/run |
| phase_margin | at least 55 deg | 79.0 deg | 73.4 deg | 78.1 deg | stability, night .ci/run |
| stopband | at least 40 dB (model) | not built (pending) | not built | not built | |
| gain_agreement | at most 1 dB (model against transistors) | not built (pending) | not built | not built | |
| active_current | at most 250 uA, typ | 138.3 uA (night); no figure, run stopped (evening, pending) | | | tone, night and evening .ci/run |
| powerdown_current | at most 200 nA at 27 C, each corner's process and supply | 37.6 nA | 15.9 nA | 183.0 nA | idle, night .ci/run |
| logic_bench, logic_reset | 0 | not built (pending) | | | |
| flow_violations, flow_slack | 0, at least 0 ns | not built (pending) | | | |
| detect_30mv (stretch) | at least 1 trip per tone period | stopped at 155.500 us (night, design failure 43); 2 trips (evening, past CI's 120 minutes) | stopped at 53.049 us (view, night) and 22.047 us (view, evening) | 0 trips (view, night); 1 trip (view, evening) | tone at 30 mVpp, night and evening .ci/run |
| duty_current (stretch) | at most 5 uA, typ | 1.42 uA (night); no figure, run stopped (evening) | | | tone, night and evening .ci/run |

"(view)" marks a figure of a run on the timed view of the phase generator;
every other figure is of a run with every cell at transistor level.
"night" and "evening" name the two .ci/runs above. The worst-phase V3
sample of the 100 mVpp tone is 69.8 mV at typ and at fast_hot (night
.ci/run), 50.8 mV above the 19 mV top of the threshold window, and was
68.0 mV at slow_cold (evening .ci/run). These samples, and the margins,
are of V3 held in the middle of p1. The comparator strobes early in that
phase, before V3 has settled from the clock edge, so it decides on less
than the held sample and the margin it sees is smaller. The tone at
30 mVpp is a stretch row. At fast_hot its worst-phase V3 sample was
21.2 mV in the night .ci/run and gave no trip in some period against
that corner's threshold of 18.0 to 18.2 mV, although the held sample was
above it; in the evening .ci/run a held sample of 21.3 mV gave at least
one trip in every period.

The project's own rows, for the windows that the design review asks for,
are below in the same form. The trim rows, the residual at every corner
and the bias rows take 20 or 100 samples with mismatch.

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| centre_gain | 5.5 to 6.5 dB | 5.91 dB (night); no figure, run stopped (evening, pending) | 5.68 dB (view, evening); run stopped (night) | 5.91 dB (view, night) | tone, night and evening .ci/run |
| macro_cpu | at most 2.3 CPU s per us | 28.17 (night), 18.62 to the stop (evening) (pending) | 11.69 to the stop (view, night), 7.12 (view, evening) (pending) | 10.77 (view, night), 6.00 to the stop (view, evening) (pending) | tone, night and evening .ci/run; section 4 |
| slow_bias_ready | at most 25 us, slow_cold | | 21.75 us, bias_ok 10.45 us after enable | | slowbias, evening .ci/run |
| trim_lsb | 1.1 to 1.9 mV, 20 samples, mean step over codes 12 to 20 | 1.39 to 1.41 mV | 0.90 to 1.00 mV (pending) | 1.53 to 1.65 mV | trim, night .ci/run |
| trim_step | at most 3.0 mV, 20 samples, larger single step from the final code | 1.38 to 1.63 mV | 0.92 to 1.38 mV | 1.38 to 2.42 mV | trim, night .ci/run |
| trim_threshold | 11 to 19 mV, 20 samples | 15.0 to 16.0 mV | 10.0 to 10.9 mV (pending) | 18.0 to 18.2 mV | trim, night .ci/run |
| residual_corners | at most 2 mV, 20 samples | 1.02 mV | 0.48 mV | 1.02 mV | offset, night .ci/run |
| bias_ok_level | at least 0.8 VDD, 100 samples | 1.00 VDD in all | 1.00 VDD in all | 1.00 VDD in all | bias_ok, night .ci/run |
| vocm_level | 0.57 to 0.63 V, 100 samples | 0.5995 to 0.6004 V | 0.6009 to 0.6020 V | 0.5994 to 0.6003 V | bias_ok, night .ci/run |
| supply_trip | 0.9 to 1.05 V, 20 samples | 0.886 to 1.015 V (pending) | 0.903 to 1.021 V | 0.888 to 1.026 V (pending) | supply_trip, night .ci/run |
| phase_gap | at least 10 ns | 19.3 ns | 25.2 ns | 13.2 ns | phases, night .ci/run |
| vg_line_lead | at least 1.0 ns | 2.84 ns | 3.84 ns | 2.13 ns | phases, night .ci/run |
| vg_line_after_p1e, vg_line_before_p2 | at least 0 ns | 0.32 and 3.08 ns | 0.54 and 4.04 ns | 0.22 and 2.62 ns | phases, night .ci/run |
| vg_line_errors | 0 | 0 | 0 | 0 | phases, night .ci/run |
| tone_ and quiet_ line rows | as the phases rows | tone and quiet (night): gap 19.09 and 19.10 ns, lead 2.93 ns, 0.24 and 3.08 ns, 0 errors; tone stopped (evening, pending) | tone (evening): gap 24.95 ns, lead 4.01 ns, 0.38 and 4.05 ns, 0 errors; tone and quiet stopped (night), quiet stopped (evening) (view, pending) | tone and quiet (night): gap 13.08 ns, lead 2.20 ns, 0.18 and 2.61 ns, 0 errors (view) | tone and quiet, night and evening .ci/run |
| view_spacing | at most 0.1 ns | 0.024 ns | 0.069 ns | 0.023 ns | views, evening .ci/run |
| view_pairs, view_sequence, view_line_edges | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | views, evening .ci/run |
| enable_margin | at least 100 ns | 249.9 ns | 249.8 ns | 249.9 ns | capture, night .ci/run |
| tgate_ron | at most 20 kOhm | 0.79 kOhm | 16.6 kOhm | 0.28 kOhm | tgate, night .ci/run |
| opamp_gain | at least 60 dB | 66.97 dB | 67.75 dB | 65.14 dB | stability, night .ci/run |
| virtual_ground | at most 20 mV | 13.74 mV | 21.10 mV (pending) | 14.00 mV | integrators, night .ci/run |
| settling | at most 0.1% | 0.000% | 0.007% | 0.001% | integrators, night .ci/run |
| loop_decay | 59.4 to 72.6 us | 65.46 us | 62.27 us | 65.40 us | integrators, night .ci/run |
| bank_return_int2 | 0.999 to 1.001 | 0.99975 | 0.99844 (pending) | 0.99973 | bankreturn, night .ci/run |
| bank_return_int3 | 0.94026 to 0.94214 | 0.94103 | 0.94033 | 0.94120 | bankreturn, night .ci/run |

"stopped" means that the bench's transient stopped with a time step too
small and printed no figure, as in one capture run at 2.032 us in the
sign-off run (design failures 24 and 37). In the night and evening
.ci/runs the integrators and bank-return benches ran to their ends at
every corner, with the same figures;
in the morning's .ci/run, on a machine about 1.7 times slower, the
integrators bench's loop runs had been stopped by its 30-minute limit.
Delay cells without the tied nor4's floating stack
nodes let the earlier stops finish in a trial, but that netlist's phases
bench failed its operating point at slow_cold, so it is not this netlist
yet (design failure 37).

The quiet run puts two periods of the 100 mVpp tone on the inputs while
cal is high and fails if V3 holds more than 5 mV at READY or if all five
search bits end equal. In the night and evening .ci/runs V3 held
0.00 mV at READY and the search ended at code 16 at typ and fast_hot,
where those runs ended; the slow_cold quiet runs stopped. The banks were pre-charged to
35.9 and 32.4 mV at typ and fast_hot before enable, and the power-down
holds cleared it before EN rose.

The offset before trim, read on the straight line through the trip
points of codes 12 and 20 at the balanced code 15.5, spans -3.0 to
+3.3 mV at typ, -2.4 to +3.3 mV at slow_cold and -3.2 to +3.0 mV at
fast_hot over the trim bench's samples (night .ci/run). trim_lsb
is the mean step from code 12 to 20. Single steps are not equal and reach
about 2 mV at typ, since the bit weights are not binary (design failure
30), and trim_step holds the larger step next to the final
code, which bounds the residual together with the half step of
calibration (design failure 41). The trim step and threshold follow the
StrongARM pair's I/gm, so at slow_cold they fall below their windows
(design review RV2-3). The trip points carry a memory of the
comparator's recent decisions of about 0.45 mV (design failure 30),
which grows as its reset shortens, so the benches decide on the
search's own 1 MHz clock (design failure 43). The offset and trim
benches each run their own search, so in a sample the two can end on
codes a step apart.

The plot below is drawn by `benches/plot_tone.py` from the tone bench's
typ run of the sign-off run (schematic, all transistors). It shows
calibration ending with READY 11.75 us after enable and, in the detection
window, V3 held for each clock with DET high for two clocks of every tone
period.

![Tone bench at typ](doc/plots/tone_typ.png)

### 2.2 Timed view of the phase generator

At slow_cold and fast_hot the tone and quiet benches do not simulate the
phase generator's 409 transistors. They simulate a timed logic view of
it, which `benches/phase_view.py` writes from `spice/phase_gen.spice` at
the start of every such run:

- The 20 cells that drive a port of the phase generator (the phase,
  early, bank and strobe drivers) stay at transistor level and drive
  their real switch loads in the macro.
- The other 38 cells become XSPICE digital primitives of the same
  function (flip-flops, latch, gates), with inertial delays. The
  capacitors that set the slow delays are inside those delays.
- Every delay and every bridge ramp is read from a transistor run of the
  same whole-macro deck at the run's own corner, from enable over ten
  clocks, which the same bench makes first (`view_delays.sp` in the run
  folder). Nothing is typed in and nothing is kept between runs.
- p1, p1b, p1e and p2, which the logic reads back, are also copied in
  the logic from their driver's input with the driver's delay, because an
  analog-to-digital bridge sees a crossing only at the next time point.

The rows judged on the view are detect, quiet, calibration_time,
centre_gain, macro_cpu, the stretch row detect_30mv and the tone_ and
quiet_ line rows, at slow_cold and fast_hot. At typ every cell of those
runs is at transistor level. The view leaves out the phase generator's
internal current (about 2 to 4 uA of delay-capacitor and crowbar current),
so the tone runs' i_active_ua at slow_cold and fast_hot (78.9 and
205.7 uA in the sign-off run) read low by that much; active_current and duty_current are
judged at typ alone, where the current is complete.

The views bench holds the view against the transistors in the whole macro
over the first ten clocks after enable, on the spacing of every paired
edge (early line to its phase, phase to its complement, phase to bank
line, early virtual-ground line to bank line, p1 to p2 on both edges,
strobe to p1). The capture bench bisects EN's lead over the CLK edge to
the boundary where that edge still captures it, on the phase generator's
transistors alone. The long runs enable 250 ns after a CLK falling edge,
in the middle of CLK low.

In the evening .ci/run the views bench gave a worst paired-edge
difference of 0.024 ns at typ, 0.069 ns at slow_cold and 0.023 ns at
fast_hot, no missing pair, the same line sequence from the first clock
and 8.0, 8.9 and 8.0 distinct switching instants per clock in both views. The capture
bench found that a CLK edge captures EN only when EN crosses mid-supply
at least 0.113 ns before it at typ and 0.168 ns before it at slow_cold,
where its bisection had stopped in the sign-off run, and 0.076 ns before
it at fast_hot.

`make corners` runs the same benches with every cell at transistor level
at every corner, outside CI. It has not been run on this netlist. On the
earlier netlists it was run on, its slow_cold and fast_hot whole-macro
runs stopped with a time step too small (design failure 24).

## 3. Setting up and running

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and logic, then runs every bench at the typical corner and prints each row |
| `bash .ci/run` | installs the Python packages, builds everything and runs `make test` (pytest, then `signoff run signoff/naktone.toml`) |

`make typ` runs the benches side by side, one core each. `make corners`
runs every bench at the three corners of the locked limits with every
cell at transistor level (`NAKTONE_PHASES=transistor`, where sign-off
takes the timed view off typ), the whole-macro benches included, with the
slowed-bias run at slow_cold. `make crossings` runs each block's shortest
bench at the crossings (section 5). `make layout` and `make response`
stop with a message, because the drawn integrator and the filter model
are not built yet.

The project needs the `signoff` tool, which judges every row of the
specification from the benches, with ngspice 45 (OSDI and d_cosim), xschem,
Icarus Verilog and Yosys as installed on this machine, and the IHP SG13G2
PDK under `$PDK_ROOT`. These tools come with the machine and are not served
by the package registries, so `.ci/run` checks for them and stops if one is
missing. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`.

## 4. Run times

The whole-macro transient runs 263.25 us, from power-down through enable
at 2.75 us to 260.5 us after enable. At typ its deck holds about 900 PSP
transistors, 409 of them in the phase generator, which sets most of the
cost (design review LR-14). Its flip-flops switch right only with the
time step held to 1 ns for 50 ns after each clock edge, which a guard
source in the deck does (design failure 17); the view holds no transistor
flip-flop, so its runs have no guard. At slow_cold and fast_hot the phase
generator is the timed view, which keeps its 20 line drivers at
transistor level. The figures below are CPU seconds per simulated
microsecond of the transient itself (cpu_s_per_us, which the macro_cpu
row judges), with eight jobs side by side on this 8-core machine. The
machine of the night .ci/run ran the same decks about 1.7 times slower
per CPU second than that of the evening .ci/run: the fast_hot view runs,
whose decks the guard does not touch, cost 10.77 and 10.27 CPU s per us
against 6.00 and 6.45.

| Corner | Phase generator | tone | quiet | view build | Run |
|---|---|---|---|---|---|
| typ | transistors | 28.17 (guard 2 ns apart); 18.62 to its stop at 149.031 us | 29.36 (guard 2 ns apart); 19.49 | none | night; evening .ci/run |
| slow_cold | timed view | 11.69 to its stop at 13.051 us; 7.12 | 11.83 to its stop at 94.047 us; 6.62 to its stop at 66.050 us | 321 and 345 CPU s; 223 and 234 CPU s | night; evening .ci/run |
| fast_hot | timed view | 10.77; 6.00 to its stop at 69.023 us | 10.27; 6.45 | 359 and 345 CPU s; 215 and 217 CPU s | night; evening .ci/run |

The view is built in each run from a transistor run of the same deck to
ten clocks after enable (12.75 us). The plan's budget is 10 CPU minutes
a run, 2.3 CPU s per us, so macro_cpu stays pending. On the view, a
profiled 20 us slice at fast_hot, outside the project, spent 85% of its
time loading the matrix, most of it in the PSP model's evaluation, with
448 accepted and 129 rejected time points per us, most of them within a
few ns of the line edges.

The sign-off run starts its runs in the order of the rows, so the three
30 mVpp tone runs wait behind the 60 samples of the locked residual rows,
the three stability runs and the three idle runs. The residual rows
therefore have a bench of their own, offset, which runs the search and
one trip point, while the trim rows' bench, trim, runs after the tone
runs, and the idle bench no longer holds its step to 0.5 ns (design
failure 43). In the night .ci/run, started 04:56, the sign-off run began
at 04:57, the 60 residual samples had run by 05:19, when the 30 mVpp
runs started, the typ tone and quiet runs ended at about 07:06 and the
slowed-bias run last, at about 07:24; the .ci/run as a whole took
8,933 s, past CI's 120 minutes, and ended SIGNOFF OPEN. On the machine
of the evening .ci/run, where the typ runs cost about 19 to 21 CPU s per
us (about 85 minutes a run), the same order would end about 110 minutes
after the start, an estimate from the two runs' CPU figures and not a
run; neither figure is under the 100 minutes aimed at. In the
evening .ci/run the 30 mVpp runs had started 43 minutes in, behind the
offset samples of one bench at about 200 CPU s each, and the run took
about 2 h 20 min. KLU as the linear solver, shorter or sparser guard
windows and a looser truncation tolerance were tried for run time and
not taken (design failures 39, 42 and 43).

## 5. Crossings

`make crossings` runs each block's shortest bench once at the crossings
that the corners leave out: ff at 85 C and 1.08 V; ss at 85 C and 1.08 V
with wcs, typical and bcs passives; and passives against transistors (ss
at -40 C with bcs passives, ff at 85 C with wcs passives, from
`crossings/naktone_crossings.toml`). bias_ok, offset and trim take 5
samples there, supply_trip the 20 of its own row, the others none. The figures
below are from `make crossings` on 2026-12-24 (the startup, bias_ok,
supply_trip and stability benches in one run, the offset and tgate benches
in a second) and on 2026-12-25 (the phases bench of this netlist, whose
figures do not depend on the passives). The offset
rows are of the netlist before the offset search's supply switch and
before the comparator's calibration half step and wider switches, when
one offset bench printed every trim figure (lsb_mv and threshold_mv are
now the trim bench's); they were not run again on this netlist. The other benches do not contain the blocks
that changed since. The supply_trip bench ramps VDD itself, so it has no
run at the 1.08 V crossing of fast_hot.

| Bench, figure | ff 85 C 1.08 V | ss 85 C 1.08 V wcs | ss 85 C 1.08 V typical | ss 85 C 1.08 V bcs | ss -40 C bcs | ff 85 C wcs |
|---|---|---|---|---|---|---|
| startup, settle_us | 0.118 | 0.119 | bias_ok never rose (missed) | bias_ok never rose (missed) | 0.108 | 0.073 |
| bias_ok, bias_ok_ratio (lowest of 5) | 1.00 | 1.00 | 1.00 | 0.00 in 4 of 5 (missed) | 1.00 | 1.00 |
| bias_ok, vcmi_v | 0.184 to 0.206 | 0.174 to 0.194 | 0.149 to 0.166 | 0.127 to 0.139 | 0.264 to 0.288 | 0.443 to 0.467 |
| supply_trip, trip (20 samples) | | 0.970 to 1.102 V, 12 over (missed) | 1.005 to 1.137 V, 17 of 19 over, one stopped (missed) | 1.046 to 1.179 V, 19 over (missed) | 0.944 to 1.064 V, 6 over (missed) | 0.816 to 0.954 V, 8 under (missed) |
| stability, pm_deg (worse loop) | 76.4 | 77.1 | 75.7 | 74.3 | 71.5 | 81.2 |
| stability, dc_gain_db | 53.73 (missed) | 58.36 (missed) | 53.08 (missed) | 45.34 (missed) | 66.14 | 67.60 |
| tgate, ron_max_kohm | 0.557 | 2.45 | 2.45 | 2.45 | 16.58 | 0.283 |
| phases, gap_min_ns | 18.3 | 28.9 | 28.9 | 28.9 | 25.2 | 13.2 |
| phases, vg_line_lead_ns | 2.81 | 4.29 | 4.29 | 4.29 | 3.84 | 2.13 |
| phases, vg_line_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| offset, residual_mv (worst of 5) | 0.98 | 0.98 | 0.98 | 0.98 | 3.05 (missed) | 0.98 |
| offset, lsb_mv | 1.59 to 1.69 | 1.55 to 1.59 | 1.49 to 1.50 | 1.47 to 1.49 | 0.74 to 0.79 (missed) | 1.69 to 1.76 |
| offset, threshold_mv | 17.7 | 17.0 | 16.8 to 17.0 | 16.3 to 17.0 | 8.0 to 8.4 (missed) | 18.5 to 19.3 (missed) |

At ss, 85 C and 1.08 V the supply detector trips above the supply in most
samples, so bias_ok never rises on the startup bench's 10 us ramp with
typical and bcs passives, and READY would never rise on those dies
(design review RV2-1). VCMI follows VDD and falls to 0.13 to 0.21 V at the
hot 1.08 V crossings, where the op-amp's input pair leaves saturation and
its gain falls below 60 dB (RV2-2). The trim misses at ss, -40 C with bcs
passives are the step and threshold following the comparator's I/gm
(RV2-3). These are the crossings row of the pending list.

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
