* bias_ok: bias cell alone, bias_ok read 25 us after enable

* ----------------------------------------------------------------------
* bias_ok.sp
* bias_ok level after enable, for mismatch runs
* ----------------------------------------------------------------------

* supplies and enable
Vsupply   vdd 0 {vdd}
Vstim     vdds 0 {vdd}
Ven       en_in 0 pwl(0 0 1u 0 1.0001u {vdd})
Xenbuf    en en_in vdds 0 sg13g2_buf_1

* inputs at the 0.6 V common mode through 1 kOhm, 50 mV apart, so that
* the resistors' mismatch shows on VOCM
Vcmp      cms_p 0 0.625
Vcmn      cms_n 0 0.575
Rcmp      cms_p cmp 1k
Rcmn      cms_n cmn 1k

* bias with the op-amp bias diodes and reference loads
Xbias     en cmp cmn ib1 ib2 ib3 vcmi vocm ok vdd 0 bias
Xload1    ib1 ib1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload2    ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xload3    ib3 ib3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xcmi      vcmi 0 cap_cmim w=25.8u l=25.8u m=1
Xcm       vocm 0 cap_cmim w=25.8u l=25.8u m=1
Xbuf      ok_out ok vdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(ok) v(xbias.detect) v(vocm) v(vcmi) v(vdd)
tran 20n 26u
meas tran ok_v      find v(ok) at=26u
meas tran detect_v  find v(xbias.detect) at=26u
meas tran vdd_v     find v(vdd) at=26u
meas tran vocm_v    find v(vocm) at=26u
meas tran vcmi_v    find v(vcmi) at=26u
let bias_ok_ratio = ok_v / vdd_v
let detect_ratio = detect_v / vdd_v
print bias_ok_ratio detect_ratio vocm_v vcmi_v
.endc
.end
