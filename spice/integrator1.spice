* ----------------------------------------------------------------------------
* integrator1.spice   first ladder node V1, input and damping
* ----------------------------------------------------------------------------
* V1(1+d) = -V1[n-2] + 8/32 IN[n-1] + 4/32 I2[n-1], with d = 2/32 taken
* without delay, so the termination cannot leave the poles on the unit circle.

.subckt integrator1 inp inn fbp fbn outp outn ib vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss

* op-amp: inverting input on vgp, which faces outp through the bank
xamp vgn vgp outp outn ib vocm p1 p1b p2 p2b en vdd vss ota

* feedback banks, 32 units
xbank vgp vgn outp outn vcmi a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb vdd vss
+ bank units=32

* input branch, 8 units: four times the termination for 6 dB at the centre
xin  inp inn vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd vss branch units=8

* coupling from I2, 4 units
xfb  fbp fbn vgp vgn vcmi vocm p1 p1b p2 p2b p1e p2e vdd vss branch units=4

* termination, 2 units, reset every p1
xdmp outp outn vgp vgn vcmi vocm p2 p2b p1 p1b p1e p2e vdd vss branch units=2

* wire load estimate
cwvp vgp  vss 20f
cwvn vgn  vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator1
