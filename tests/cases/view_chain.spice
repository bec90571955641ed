* ----------------------------------------------------------------------------
* view_chain.spice   two-cell chain for the phase view tests
* ----------------------------------------------------------------------------

.subckt chain in out vdd vss
Xfirst   mid in vdd vss       sg13g2_inv_1
Xcap     vdd mid vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
Xlast    out mid vdd vss      sg13g2_inv_4
.ends chain
