* supply_trip: bias_ok on a slow supply ramp with EN tied high

* ----------------------------------------------------------------------
* supply_trip.sp
* Supply level at which bias_ok rises and falls
* ----------------------------------------------------------------------

* input common mode, there before the supply
Vcmin     cms 0 0.6
Rcmp      cms cmp 1k
Rcmn      cms cmn 1k

* 100 us ramp to 1.2 V, held, then 100 us back to 0 V
Vramp     supply 0 pwl(0 0 100u 1.2 120u 1.2 220u 0)
Rramp     supply vdd 10

* bias with en on the supply, op-amp bias diodes and reference loads
Xbias     vdd cmp cmn ib1 ib2 ib3 vcmi vocm ok vdd 0 bias
Xload1    ib1 ib1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload2    ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload3    ib3 ib3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xcmi      vcmi 0 cap_cmim w=25.8u l=25.8u m=1
Xcm       vocm 0 cap_cmim w=25.8u l=25.8u m=1
Xbuf      ok_out ok vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(ok) v(xbias.detect) v(xbias.supply_sense) i(vramp)
tran 20n 220u

* bias_ok against half the supply, as the logic reads it
let ok_over_vdd = v(ok) - 0.5 * v(vdd)
meas tran supply_trip_v find v(vdd) when ok_over_vdd=0 rise=1
meas tran supply_fall_v find v(vdd) when ok_over_vdd=0 fall=last
meas tran i_on avg i(vramp) from=105u to=115u
let supply_hysteresis_mv = (supply_trip_v - supply_fall_v) * 1e3
let i_bias_cell_ua = -i_on * 1e6
print supply_trip_v supply_fall_v supply_hysteresis_mv i_bias_cell_ua
.endc
.end
