* ----------------------------------------------------------------------------
* integrator2.spice   middle ladder node I2, lossless
* ----------------------------------------------------------------------------
* I2 = -I2[n-2] + 2/32 V1[n-1] + 2/32 V3[n-1]. Both couplings carry the same
* sign as the outer integrators' couplings, so each two-integrator loop has
* the product +k*k*z^-2/(1+z^-2)^2 that the band-pass mapping needs.

.subckt integrator2 v1p v1n v3p v3n outp outn ib vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss

xamp vgn vgp outp outn ib vocm p1 p1b p2 p2b en vdd vss ota

xbank vgp vgn outp outn vcmi a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb vdd vss
+ bank units=32

* coupling from V1 and V3, 2 units each
xv1 v1p v1n vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd vss branch units=2
xv3 v3p v3n vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd vss branch units=2

* wire load estimate
cwvp vgp  vss 20f
cwvn vgn  vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator2
