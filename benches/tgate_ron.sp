* tgate_ron.sp -- transmission gate on-resistance across the signal range
* ----------------------------------------------------------------------------
* The gate is fully on. Side a ramps from 0.45 to 0.75 V and side b follows
* 10 mV below it, so the gate current gives Ron along the ramp.

.include $ROOT/build/xschem/tgate.spice

* gate drive through a buffer-like source resistance
von   on  0 {vdd}
vonb  onb 0 0
vsup  vdd 0 {vdd}

* signal ramp and follower
va    a   0 pwl(0 0.45 10u 0.75)
eb    bd  0 a 0 1
vdrop bd  b 10m

xdut a b on onb vdd 0 tgate

.control
set num_threads=1
tran 10n 10u
let ron = 10m / abs(i(vdrop))
meas tran ronmax max ron from=0 to=10u
meas tran ronmin min ron from=0 to=10u
meas tran ron_0p54 find ron at=3u
meas tran ron_0p60 find ron at=5u
let ron_0p54_kohm = ron_0p54 / 1000
let ron_0p60_kohm = ron_0p60 / 1000
echo "ron_0p54_kohm = $&ron_0p54_kohm"
echo "ron_0p60_kohm = $&ron_0p60_kohm"
let ron_max_kohm = ronmax / 1000
let ron_min_kohm = ronmin / 1000
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
.endc
.end
