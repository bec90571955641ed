* ----------------------------------------------------------------------------
* integrator3.spice   output ladder node V3, damped
* ----------------------------------------------------------------------------
* V3(1+d) = -V3[n-2] + 4/32 I2[n-1], with d = 2/32 taken without delay.

.subckt integrator3 inp inn outp outn ib vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss

xamp vgn vgp outp outn ib vocm p1 p1b p2 p2b en vdd vss ota

xbank vgp vgn outp outn vcmi a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb vdd vss
+ bank units=32

* coupling from I2, 4 units
xin  inp inn vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd vss branch units=4

* termination, 2 units, reset every p1
xdmp outp outn vgp vgn vcmi vocm p2 p2b p1 p1b p1e p2e vdd vss branch units=2

* wire load estimate
cwvp vgp  vss 20f
cwvn vgn  vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator3
