* ----------------------------------------------------------------------------
* bank.spice   two feedback banks with crossing switches and reset
* ----------------------------------------------------------------------------
* Bank A serves even clocks and bank B odd clocks. Line a0 connects bank A
* straight and a1 connects it crossed, so each reuse returns -y[n-2]. The
* halves are crossed, never their plates, so each plate keeps its own common
* mode and the MIM bottom plate stays on the output side.

.subckt bank vgp vgn outp outn vcmi a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e
+ cal calb vdd vss units=32

* capacitors: top plate on the virtual ground
xcap  vap oap cap_cmim w=3.6u l=3.6u m={units}
xcan  van oan cap_cmim w=3.6u l=3.6u m={units}
xcbp  vbp obp cap_cmim w=3.6u l=3.6u m={units}
xcbn  vbn obn cap_cmim w=3.6u l=3.6u m={units}

* bank A straight
xas1 vap a0e vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xas2 van a0e vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xas3 oap outp a0 a0b vdd vss tgate
xas4 oan outn a0 a0b vdd vss tgate

* bank A crossed
xac1 vap a1e vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xac2 van a1e vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xac3 oap outn a1 a1b vdd vss tgate
xac4 oan outp a1 a1b vdd vss tgate

* bank B straight
xbs1 vbp b0e vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xbs2 vbn b0e vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xbs3 obp outp b0 b0b vdd vss tgate
xbs4 obn outn b0 b0b vdd vss tgate

* bank B crossed
xbc1 vbp b1e vgn vss sg13_lv_nmos w=1u l=0.13u ng=1
xbc2 vbn b1e vgp vss sg13_lv_nmos w=1u l=0.13u ng=1
xbc3 obp outn b1 b1b vdd vss tgate
xbc4 obn outp b1 b1b vdd vss tgate

* reset while cal is high
* The virtual grounds go to VCMI and the outputs are shorted together, so the
* op-amp's own CMFB holds them at VOCM. The bank lines keep cycling during
* calibration, so both banks pass through and keep only common-mode charge.
* Shorting the outputs to the VOCM line instead lets the op-amps pull that
* high-impedance line down.
xrs1 vgp cal vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xrs2 vgn cal vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xrs3 outp outn cal calb vdd vss tgate

* wire load estimate
cwap vap vss 4f
cwan van vss 4f
cwbp vbp vss 4f
cwbn vbn vss 4f
cwop oap vss 6f
cwon oan vss 6f
cwqp obp vss 6f
cwqn obn vss 6f
.ends bank
