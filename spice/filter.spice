* ----------------------------------------------------------------------------
* filter.spice   pseudo-2-path band-pass ladder, three integrators
* ----------------------------------------------------------------------------

.subckt filter inp inn v3p v3n ib1 ib2 ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss

xint1 inp inn i2p i2n v1p v1n ib1 vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss integrator1

xint2 v1p v1n v3p v3n i2p i2n ib2 vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss integrator2

xint3 i2p i2n v3p v3n ib3 vcmi vocm p1 p1b p2 p2b p1e p2e
+ a0 a0b a1 a1b b0 b0b b1 b1b a0e a1e b0e b1e cal calb en vdd vss integrator3
.ends filter
