* ----------------------------------------------------------------------------
* naktone.spice   tone detector macro
* ----------------------------------------------------------------------------
* The offset search is the subcircuit `search`. A testbench includes either
* its co-simulated RTL view or its gate-level view ahead of this file.

.subckt naktone vdd vss clk en inp inn det ready

* bias and references
xbias en inp inn ib1 ib2 ib3 vcmi vocm bias_ok vdd vss bias

* clock gate, phases and bank lines
xphase clk en gclk p1 p1b p2 p2b p1e p2e a0 a0b a1 a1b b0 b0b b1 b1b
+ a0e a1e b0e b1e ckc vdd vss phase_gen

* band-pass filter
xfilter inp inn v3p v3n ib1 ib2 ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss filter

* comparator with trim
xcomp v3p v3n vocm ckc cal thr t0 t1 t2 t3 t4 en comp vdd vss comparator

* offset search and DET gating
xsearch gclk en bias_ok comp cal calb thr t0 t1 t2 t3 t4 ready det vdd vss search
.ends naktone
