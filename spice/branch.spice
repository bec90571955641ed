* ----------------------------------------------------------------------------
* branch.spice   switched sampling capacitor pair, bottom-plate sampled
* ----------------------------------------------------------------------------
* The top plate takes the signal while top_x is high and vocm while top_cm is
* high. The bottom plate sits at vcmi while bot_cm is high and on the virtual
* ground while bot_vg is high. A sampled branch runs top_x=p1 top_cm=p2
* bot_cm=p1e bot_vg=p2e. A damping branch swaps the top phases (top_x=p2,
* top_cm=p1) with xp/xn on its own outputs, so it resets every p1.

.subckt branch xp xn vgp vgn vcmi vocm top_x top_xb top_cm top_cmb bot_cm bot_vg
+ vdd vss units=1

* capacitors, 20 fF units
xcp topp botp cap_cmim w=3.6u l=3.6u m={units}
xcn topn botn cap_cmim w=3.6u l=3.6u m={units}

* top plates
xtxp xp   topp top_x  top_xb  vdd vss tgate
xtxn xn   topn top_x  top_xb  vdd vss tgate
xtcp vocm topp top_cm top_cmb vdd vss tgate
xtcn vocm topn top_cm top_cmb vdd vss tgate

* bottom plates: nMOS, gate at vdd, because vcmi sits low
xbcp botp bot_cm vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xbcn botn bot_cm vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
xbvp botp bot_vg vgp  vss sg13_lv_nmos w=1u l=0.13u ng=1
xbvn botn bot_vg vgn  vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire load estimate
cwtp topp vss 3f
cwtn topn vss 3f
cwbp botp vss 2f
cwbn botn vss 2f
.ends branch
