* startup: bias start-up from a supply ramp and from enable

* ----------------------------------------------------------------------
* startup.sp
* Bias start-up after supply ramps and an enable toggle
* ----------------------------------------------------------------------

* the input at its 0.6 V common mode through 1 kOhm for each bias cell,
* which sets VOCM; it is there before the supply, as from the driving chip
Vcmin       cms 0 0.6
Rcmp10      cms cmp10 1k
Rcmn10      cms cmn10 1k
Rcmp100     cms cmp100 1k
Rcmn100     cms cmn100 1k
Rcmpt       cms cmpt 1k
Rcmnt       cms cmnt 1k

* 10 us supply ramp, en tied to the supply
Vramp10     supply10 0 pwl(0 0 10u {vdd})
Rramp10     supply10 vdd10 10
Xbias10 vdd10 cmp10 cmn10 ib10 ib10_2 ib10_3 vcmi10 vocm10 ok10 vdd10 0 bias
Vib10       ib10_load ib10 0
Xload10_1   ib10_load ib10_load vdd10 vdd10 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload10_2   ib10_2 ib10_2 vdd10 vdd10 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload10_3   ib10_3 ib10_3 vdd10 vdd10 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xcmi10      vcmi10 0 cap_cmim w=25.8u l=25.8u m=1
Xcm10       vocm10 0 cap_cmim w=25.8u l=25.8u m=1
Xbuf10      ok10_out ok10 vdd10 0 sg13g2_buf_1

* 100 us supply ramp, en tied to the supply
Vramp100    supply100 0 pwl(0 0 100u {vdd})
Rramp100    supply100 vdd100 10
Xbias100 vdd100 cmp100 cmn100 ib100 ib100_2 ib100_3 vcmi100 vocm100 ok100 vdd100 0 bias
Vib100      ib100_load ib100 0
Xload100_1  ib100_load ib100_load vdd100 vdd100 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload100_2  ib100_2 ib100_2 vdd100 vdd100 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload100_3  ib100_3 ib100_3 vdd100 vdd100 sg13_lv_pmos w=2u l=1u ng=1 m=1
Xcmi100     vcmi100 0 cap_cmim w=25.8u l=25.8u m=1
Xcm100      vocm100 0 cap_cmim w=25.8u l=25.8u m=1
Xbuf100     ok100_out ok100 vdd100 0 sg13g2_buf_1

* supply on, en high, low from 20 us, high again at 40 us
Vsupply     vddt 0 {vdd}
Vstim       vdds 0 {vdd}
Ven         en_in 0 pwl(0 {vdd} 20u {vdd} 20.0001u 0 40u 0 40.0001u {vdd})
Xenbuf      ent en_in vdds 0 sg13g2_buf_1
Xbiast ent cmpt cmnt ibt ibt_2 ibt_3 vcmit vocmt okt vddt 0 bias
Vibt        ibt_load ibt 0
Xloadt_1    ibt_load ibt_load vddt vddt sg13_lv_pmos w=2u l=1u ng=1 m=1
Xloadt_2    ibt_2 ibt_2 vddt vddt sg13_lv_pmos w=2u l=1u ng=1 m=1
Xloadt_3    ibt_3 ibt_3 vddt vddt sg13_lv_pmos w=2u l=1u ng=1 m=1
Xcmit       vcmit 0 cap_cmim w=25.8u l=25.8u m=1
Xcmt        vocmt 0 cap_cmim w=25.8u l=25.8u m=1
Xbuft       okt_out okt vdds 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd10) v(vdd100) v(ent) v(ok10) v(ok100) v(okt) v(vcmit) v(vocmt) i(vib10) i(vib100) i(vibt) i(vsupply)
tran 20n 130u
wrdata startup.txt i(vib10) i(vib100) i(vibt) v(vdd10) v(vdd100) v(ent) v(ok10) v(ok100) v(okt) i(vsupply) v(vcmit) v(vocmt)
.endc
.end
