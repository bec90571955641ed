* idle.sp -- power-down current with EN low and CLK running
* ----------------------------------------------------------------------------
* The offset search is its synthesised netlist of kit cells, so its leakage
* and the clocked energy at the clock gate are both counted.

.include $ROOT/build/synth/search_gates.spice
.include $ROOT/spice/search.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/branch.spice
.include $ROOT/spice/bank.spice
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice
.include $ROOT/spice/integrator3.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/naktone.spice
.options method=gear

* supplies: the macro alone on vsup
vsup   vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock running, enable low, inputs 50 mV apart about their common mode
vclk   clks 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
xbclk  clk  clks vddb 0 sg13g2_buf_4
xben   en   0    vddb 0 sg13g2_buf_1
vinp   sp   0 0.625
vinn   sn   0 0.575
rinp   sp   inp 1k
rinn   sn   inn 1k

xdut vdd 0 clk en inp inn det ready naktone
cdet   det   0 10f
cready ready 0 10f

.control
set num_threads=1
save i(vsup) i(vinp) i(vinn)
* The clock gate's latch holds EN low on every CLK edge. A step held to
* 0.5 ns gives the same current within 0.6% at the three corners, so the
* step is held only to the 10 ns of the print interval.
tran 10n 12.5u
meas tran ipd avg i(vsup) from=2.5u to=12.5u
let i_pd_na = -ipd * 1e9
echo "i_pd_na = $&i_pd_na"
* the input driver's current in power-down: VOCM is the input common mode
meas tran iinp avg i(vinp) from=2.5u to=12.5u
meas tran iinn avg i(vinn) from=2.5u to=12.5u
let i_inp_pd_na = -iinp * 1e9
let i_inn_pd_na = -iinn * 1e9
echo "i_inp_pd_na = $&i_inp_pd_na"
echo "i_inn_pd_na = $&i_inn_pd_na"
.endc
.end
