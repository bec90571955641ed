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

The phase generator steps a two-bit Johnson counter in the gap after p1,
while every bank line is off. The virtual-ground switches of a bank have
their own lines, which open 2.4 to 4.1 ns before the output-side gates and
close 1.8 to 3.9 ns after them over the three corners, and p2 follows 5 ns
later. While cal is high each bank is reset to VCMI and VOCM only while the
other bank holds its op-amp in feedback. Before the first clock after
enable p1 and every virtual-ground line stay on with both banks reset, so
no plate floats in power-down. The comparator is strobed 61 to 90 ns into
p1 and released with p1e.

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
reached at each corner and the run that made it. Every figure is from the
schematic (transistors with estimated wire loads), none from a layout or a
model yet. The whole-macro figures at typ come from the `.ci/run` of this
version on a clean clone, and the block figures from `signoff sim
signoff/naktone.toml BENCH --corner CORNER -j 1` runs of it. Rows marked
pending are listed in `signoff/pending` with their reasons.

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| detect_typ, detect | at least 1 trip per tone period | {DETECT} | not simulated (pending) | not simulated (pending) | tone |
| quiet | 0 trips | {QUIET_TRIPS} | not simulated (pending) | not simulated (pending) | quiet |
| calibration_time | at most 25 us | {CAL} | operating point fails (pending) | 11.50 us in a 16 us slice | tone |
| bias_startup | at most 10 us | 0.084 us | 0.120 us | 0.075 us | startup |
| residual_offset | at most 2 mV, 20 samples | 0.02 to 1.23 mV | | | offset |
| phase_margin | at least 55 deg | 79.0 deg | 69.2 deg | 78.1 deg | stability |
| stopband | at least 40 dB | not built (pending) | | | response |
| gain_agreement | at most 1 dB | not built (pending) | | | tone |
| active_current | at most 250 uA | {IACT} | | | tone |
| powerdown_current | at most 200 nA | {IPD} | | | idle |
| logic_bench, logic_reset | 0 | not built (pending) | | | logic |
| flow_violations, flow_slack | 0, at least 0 ns | not built (pending) | | | flow |
| detect_30mv (stretch) | at least 1 trip per tone period | {DET30} | | | tone |
| duty_current (stretch) | at most 5 uA | {IDUTY} | | | tone |

The fast_hot figure is from a scratch run of the tone deck for 16 us, which
covers enable, calibration and the first clocks of detection. In it, and in
a 30 us run at typ, the bank lines kept their sequence and every trim bit
followed its decision. At slow_cold the deck's operating point fails with
the restored first-cut bias (design failure 14).

The project's own rows cover the windows that the design reviews ask for.
They are listed below in the same form.

| Row | Limit | typ | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| phase_gap | at least 10 ns | 15.5 ns | 20.7 ns | 12.6 ns | phases |
| tgate_ron | at most 20 kOhm | 0.79 kOhm | 16.6 kOhm | 0.28 kOhm | tgate |
| trim_lsb | 1.1 to 1.9 mV, 20 samples at typ | 1.40 to 1.48 mV | | | offset |
| trim_threshold | 11 to 19 mV, 20 samples at typ | 15.52 to 16.27 mV | | | offset |
| residual_corners | at most 2 mV, 20 samples | 0.02 to 1.23 mV | up to 9.52 mV (pending) | up to 2.02 mV (pending) | offset |
| bias_ok_level | at least 0.8 VDD, 100 samples | | 5 of 20 samples low (pending) | | bias_ok |
| vocm_level | 0.57 to 0.63 V, 100 samples | | 0.535 to 0.547 V (pending) | | bias_ok |
| bank_return_int2 | 0.999 to 1.001 | 1.0033 (pending) | operating point fails | 1.0058 (pending) | bankreturn |
| bank_return_int3 | 0.9403 to 0.9421 | 0.9502 (pending) | operating point fails | 0.9610 (pending) | bankreturn |
| virtual_ground, settling, loop_decay | 20 mV, 0.1%, 59.4 to 72.6 us | {INTEG} | operating point fails (pending) | not run | integrators |
| macro_cpu | at most 2.3 CPU s per us | {CPU} (pending) | | | tone |

The residual offset at slow_cold and fast_hot comes from offset runs of the
first-cut comparator outside sign-off: 9.52 mV in one of two samples with
the present simulator settings at slow_cold, and 2.02 mV in one of 16 at
fast_hot with the first cut's settings. The same runs gave an LSB of 1.20
to 1.30 mV at slow_cold and 1.59 to 1.73 mV at fast_hot, which still
follows the pair's I/gm. The bias rows are from the first-cut bias, which
was restored after the second bias cell stopped two whole-macro runs
(design failure 24). The bank-return figures
at fast_hot come from the bench before the virtual-ground lines were made
to close after the output-side lines.

The tone bench also prints the V3 amplitude and its worst-phase sample,
amplitude times cos 45 deg, with its margin over the 19 mV top of the
threshold window: {V3}.

## 3. Setting up and running

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and logic, then runs every bench at the typical corner side by side, one core each, and prints each row |
| `bash .ci/run` | installs the packages, builds everything and runs `make test` (pytest, then `signoff run signoff/naktone.toml`) |

`make corners` runs every bench at the three corners of the locked limits,
the whole-macro benches included, and `make crossings` runs each block's
shortest bench at the crossings (section 5). `make layout` and `make
response` stop with a message, because the drawn integrator and the filter
model are not built yet.

The project needs the `signoff` tool, which judges every row of the
specification from the benches, with ngspice 45 (OSDI and d_cosim), xschem,
Icarus Verilog and Yosys as installed on this machine, and the IHP SG13G2
PDK under `$PDK_ROOT`. These tools come with the machine and are not served
by the package registries, so `.ci/run` checks for them and stops if one is
missing. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list in `signoff/pending`.

Every run sets three simulator options in the sign-off configuration.
ngspice's default charge tolerance of 10 fC is more than a standard cell's
internal node holds, so its step control could not see a flip-flop switch
and long steps landed cells in their other state (design failure 8). The
runs use 0.01 fC, gear integration (the trapezoidal rule stepped the bank
counter on both edges) and 1 Tohm from every node to ground, because the
OSDI transistor models take no gmin. No deck carries breakpoints.

## 4. Run times

The whole-macro transient of 262 us dominates the run time. The figures
below are CPU seconds per simulated microsecond from scratch runs of the
tone deck with `rusage all`, 16 us (30 us at typ) from power-down through
calibration.

| Corner | CPU s per us | Time points per us |
|---|---|---|
| typ | 25.7, 30 us slice while a CI run loaded the machine | 1,212 |
| slow_cold | 23.7, with the withdrawn second bias cell, because the operating point fails with the first-cut bias | 1,135 |
| fast_hot | 19.3 | 1,123 |

The plan's budget is 10 CPU minutes per whole-macro run, about 2.3 CPU
seconds per microsecond, and it is missed by a factor of about ten. Each
switching event of the phase generator and the switched-capacitor network
costs 50 to 200 time points once the cells' nodes are resolved, and there
are about ten such events in every clock. Sign-off therefore simulates the
macro at typ only, and `make corners` runs the other corners. {CI_TIME}

## 5. Crossings

`make crossings` runs each block's shortest bench once at the crossings
that the corners leave out: fast and hot at 1.08 V, slow and hot at 1.08 V,
and passives against transistors (ss at -40 C with bcs passives, ff at 85 C
with wcs passives, from `crossings/naktone_crossings.toml`). The results of
one run of this version are below, and every figure met its row.

| Bench, figure | ff 85 C 1.08 V | ss 85 C 1.08 V | ss -40 C bcs | ff 85 C wcs |
|---|---|---|---|---|
| startup, settle_us | 0.107 | 0.114 | 0.109 | 0.063 |
| stability, pm_deg (worse loop) | 76.4 | 76.7 | 66.5 | 81.2 |
| tgate, ron_max_kohm | 0.557 | 2.45 | 16.58 | 0.283 |
| phases, gap_min_ns | 12.96 | 20.00 | 14.96 | 17.90 |
| offset, bankreturn | not run (pending) | not run (pending) | not run (pending) | not run (pending) |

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
| `doc/` | design review table, design failures and plots |
