* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* low-power mode from 50 us to 100 us, lpm driven to the logic level
vmode mode 0 pwl(0 0 50u 0 50.005u {logic} 100u {logic} 100.005u 0)
rmode mode lpm 1k

* LOAD
* fast-mode step at 30 us, low-power steps at 70 us and again from 90 us
iload vout 0 pwl(0 0 10u 0 10.1u 0.1m 30u 0.1m 30.1u {ifast} 40u {ifast} 40.1u 0.1m
+ 70u 0.1m 70.1u {ilp} 80u {ilp} 80.1u 0.1m 90u 0.1m 90.1u {ilp})
cload vout 0 100p

.save v(vout)

.control
tran 20n 120u 0 50n uic

* EVENTS
* Start-up counts from the end of the supply ramp. Each event is read over the microsecond before its
* reading time (20 us after start-up and mode changes, 5 us after fast-mode load steps, 10 us after
* low-power ones) and must settle within 2% before the next event.
let starts = vector(8)
let reads = vector(8)
let stops = vector(8)
let starts[0] = 10e-6
let reads[0] = 30e-6
let stops[0] = 30e-6
let starts[1] = 30e-6
let reads[1] = 35e-6
let stops[1] = 40e-6
let starts[2] = 40e-6
let reads[2] = 45e-6
let stops[2] = 50e-6
let starts[3] = 50e-6
let reads[3] = 70e-6
let stops[3] = 70e-6
let starts[4] = 70e-6
let reads[4] = 80e-6
let stops[4] = 80e-6
let starts[5] = 80e-6
let reads[5] = 90e-6
let stops[5] = 90e-6
let starts[6] = 90e-6
let reads[6] = 100e-6
let stops[6] = 100e-6
let starts[7] = 100e-6
let reads[7] = 120e-6
let stops[7] = 120e-6

* ERROR AND SETTLING
* The worst deviation in the window, not its mean, so an oscillating output is not read as settled.
let deviation = abs(v(vout) - 1.2)
let outside = deviation gt 0.024
let errors = vector(8)
let settles = vector(8)
let unsettled = 0
let index = 0
foreach event startup fast_rise fast_fall to_lp lp_rise lp_fall lp_load to_fast
  let start = starts[index]
  let read = reads[index]
  let stop = stops[index]
  let window = (time ge read - 1e-6)*(time le read)
  let errors[index] = vecmax(deviation*window)/1.2*100
  let error = errors[index]
  echo "err_{$event}_pct = $&error"
  let last = vecmax(outside*(time ge start)*(time le stop)*time)
  let settles[index] = (last gt start)*abs(last - start)*1e6
  if last gt stop - 0.2e-6
    let unsettled = 1
    echo "settle_{$event}_us = nan"
  else
    let settle = settles[index]
    echo "settle_{$event}_us = $&settle"
  end
  let index = index + 1
end

* MODE KICKS
* The peak deviation in the 10 us after each mode change, which the readings 20 us later do not see.
let kick_to_lp_mv = vecmax(deviation*(time ge 50e-6)*(time le 60e-6))*1e3
let kick_to_fast_mv = vecmax(deviation*(time ge 100e-6)*(time le 110e-6))*1e3
let mode_kick_mv = max(kick_to_lp_mv, kick_to_fast_mv)
echo "kick_to_lp_mv = $&kick_to_lp_mv"
echo "kick_to_fast_mv = $&kick_to_fast_mv"
echo "mode_kick_mv = $&mode_kick_mv"

let error_pct = vecmax(errors)
let settle_us = vecmax(settles)
echo "error_pct = $&error_pct"
if unsettled gt 0
  echo "settle_us = nan"
else
  echo "settle_us = $&settle_us"
end
.endc
