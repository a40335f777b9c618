ZINLO static output error, load stepped from 0 to 20 mA, fast mode
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
* 0, 0.1, 1, 5, 10 and 20 mA, 1 us edges, each level held for 6 us and read in its last microsecond
iload vout 0 pwl(0 0 30u 0 31u 0.1m 36u 0.1m 37u 1m 42u 1m 43u 5m 48u 5m 49u 10m 54u 10m 55u 20m)
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vout)

.control
tran 20n 60u 0 50n uic

* SETTLED LEVELS
meas tran level_0ma avg v(vout) from=29u to=30u
meas tran level_100ua avg v(vout) from=35u to=36u
meas tran level_1ma avg v(vout) from=41u to=42u
meas tran level_5ma avg v(vout) from=47u to=48u
meas tran level_10ma avg v(vout) from=53u to=54u
meas tran level_20ma avg v(vout) from=59u to=60u
meas tran ripple_0ma pp v(vout) from=29u to=30u
meas tran ripple_100ua pp v(vout) from=35u to=36u
meas tran ripple_1ma pp v(vout) from=41u to=42u
meas tran ripple_5ma pp v(vout) from=47u to=48u
meas tran ripple_10ma pp v(vout) from=53u to=54u
meas tran ripple_20ma pp v(vout) from=59u to=60u

let levels = vector(6)
let levels[0] = level_0ma
let levels[1] = level_100ua
let levels[2] = level_1ma
let levels[3] = level_5ma
let levels[4] = level_10ma
let levels[5] = level_20ma
let ripples = vector(6)
let ripples[0] = ripple_0ma
let ripples[1] = ripple_100ua
let ripples[2] = ripple_1ma
let ripples[3] = ripple_5ma
let ripples[4] = ripple_10ma
let ripples[5] = ripple_20ma

* Void the run when the output moves within a window, because the mean of an oscillation looks like a good static level.
if vecmax(ripples) gt 0.006
  echo "Error: the output moves by more than 0.5% within a reading window"
end

* ERROR FROM 1.2 V
let error_pct = vecmax(abs(levels - 1.2))/1.2*100
let vout_min_v = vecmin(levels)
let vout_max_v = vecmax(levels)
echo "error_pct = $&error_pct"
echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
.endc
.end
