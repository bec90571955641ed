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
 EN  --> bias (constant-gm, start-up, bias_ok) --> ib1..ib3, VCMI, VOCM
```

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
schematic (transistors with estimated wire loads) and was produced by
`signoff sim signoff/naktone.toml BENCH --corner CORNER`, named in the last
column. Rows marked pending are listed in `signoff/pending` with their
reasons.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| detect_typ | at least 1 trip per tone period | 2 trips | typ | schematic | tone |
| detect | at least 1 trip per tone period | 2 trips at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | tone |
| quiet | 0 trips | 0 trips at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | quiet |
| calibration_time | at most 25 us | 11.5 us at typ, not simulated at slow_cold and fast_hot (pending) | typ | schematic | tone |
| bias_startup | at most 10 us | 0.08 us, 0.12 us, 0.08 us | typ, slow_cold, fast_hot | schematic | startup |
| residual_offset | at most 2 mV | 1.11 mV, worst of 20 samples | typ | schematic | offset |
| phase_margin | at least 55 deg | 78.8 deg, 72.0 deg, 73.9 deg | typ, slow_cold, fast_hot | schematic | stability |
| stopband | at least 40 dB | not built (pending) | every corner | model | response |
| gain_agreement | at most 1 dB | not built (pending) | every corner | model | tone |
| active_current | at most 250 uA | 137.8 uA | typ | schematic | tone |
| powerdown_current | at most 200 nA | 41.3 nA | typ | schematic | idle |
| logic_bench, logic_reset | 0 | not built (pending) | typ | logic | logic |
| flow_violations, flow_slack | 0, at least 0 ns | not built (pending) | typ | layout | flow |
| detect_30mv (stretch) | at least 1 trip per tone period | 2 trips | typ | schematic | tone |
| duty_current (stretch) | at most 5 uA | 1.41 uA | typ | schematic | tone |

The project adds its own rows for the windows that the design review asks
for. They are listed below in the same form. The integrators bench fails
its operating point at slow_cold, so its rows are pending there.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| trim_lsb | 1.1 to 1.9 mV | 1.07 to 1.49 mV (pending) | typ | schematic | offset |
| trim_threshold | 11 to 19 mV | 15.5 to 16.3 mV | typ | schematic | offset |
| phase_gap | at least 10 ns | 19.3 ns, 31.1 ns, 13.2 ns | typ, slow_cold, fast_hot | schematic | phases |
| tgate_ron | at most 20 kOhm | 0.79 kOhm, 16.6 kOhm, 0.28 kOhm | typ, slow_cold, fast_hot | schematic | tgate |
| virtual_ground | at most 20 mV | 12.9 mV, 15.9 mV | typ, fast_hot | schematic | integrators |
| bank_equation | at most 0.5% | 0.95%, 98% (pending) | typ, fast_hot | schematic | integrators |
| settling | at most 0.1% | 0.000%, 0.26% (pending) | typ, fast_hot | schematic | integrators |
| loop_decay | 59.4 to 72.6 us | 74.1 us (pending), 79.9 us (pending) | typ, fast_hot | schematic | integrators |

The mismatch rows take their 20 samples at typ in sign-off. Separate runs of
the offset bench at the other corners, outside sign-off, gave an LSB of 1.59
to 1.73 mV, a threshold of 17.7 to 18.5 mV and a residual of up to 2.02 mV
(one sample) at fast_hot over 19 samples. At slow_cold 5 of 20 samples and
at fast_hot 1 sample stopped with a time step too small.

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

`make corners` runs every bench at the three corners of the locked limits,
the whole-macro benches included. `make layout` and `make response` stop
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
| typ | 15.7 | tone bench, 262 us, in `.ci/run` |
| slow_cold | not measured: the transient operating point fails at -40 C | 12.5 us slice of the tone deck |
| fast_hot | 13.3 | 12.5 us slice of the tone deck |

The plan's budget is 10 CPU minutes per whole-macro run, about 2.3 CPU
seconds per microsecond. It is missed by about a factor of five at typ,
because the phase generator's cells see many short steps around each
edge and the kit's transistor model is costly per point (the design review's
DR-8). Sign-off therefore simulates the macro at typ only. The wall time of
a whole `.ci/run` on a clean clone on this 8-core machine was 71.5 minutes
(4293 s), of which the whole-macro runs at typ took about 70.

## 5. Files

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias, op-amp, comparator, transmission gate |
| `spice/` | levels above the leaves: phase generator, branches, banks, integrators, filter, macro, co-simulation view of the logic |
| `rtl/` | the offset search in SystemVerilog |
| `synth/` | Yosys script and converter for the gate-level view of the offset search |
| `benches/` | testbenches and their measurement code |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | unit tests of the measurement code, and planted faults |
| `doc/` | design review table and design failures |
