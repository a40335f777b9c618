ZINLO load step waveform, 0.1 to 2 to 0.1 mA in 100 ns, 100 pF, low-power mode, for the datasheet
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* Start-up runs in fast mode and lpm rises at 20 us, 20 us before the first
* edge, because the bias takes in its diode units slowly.
vmode mode 0 pwl(0 0 20u 0 20.005u {vdd})
rmode mode lpm 1k

* LOAD
* Edges at 40 us and 60 us. vmeter reads the load current.
vmeter vout load 0
iload load 0 pwl(0 0 10u 0 11u 0.1m 40u 0.1m 40.1u 2m 60u 2m 60.1u 0.1m)
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vout) v(xdut.pg) v(xdut.nb) i(vmeter)

.control
set wr_singlescale
set wr_vecnames
* 1 ns as in the fast-mode load step, so a narrow dip is not stepped over
tran 1n 80u 0 1n uic

wrdata load_step_lp.txt v(vout) v(xdut.pg) i(vmeter)

* SETTLED BEFORE EACH EDGE
* The bias net nb must have stopped moving too, or the step would land on a
* mode change that is still going on.
meas tran before_rise avg v(vout) from=39u to=40u
meas tran ripple_rise pp v(vout) from=39u to=40u
meas tran bias_drift pp v(xdut.nb) from=35u to=40u
meas tran before_fall avg v(vout) from=59u to=60u
meas tran ripple_fall pp v(vout) from=59u to=60u
let unsettled = 0
if abs(before_rise - 1.2) gt 0.06 or ripple_rise gt 0.01
  echo "Error: the output is not settled near 1.2 V before the rising edge"
  let unsettled = 1
end
if bias_drift gt 0.005
  echo "Error: the bias net nb still moves in the 5 us before the rising edge"
  let unsettled = 1
end
if abs(before_fall - 1.2) gt 0.06 or ripple_fall gt 0.01
  echo "Error: the output is not settled near 1.2 V before the falling edge"
  let unsettled = 1
end

* PEAKS
* Each edge is read until the next event, so a dip after the overshoot counts too.
meas tran least_rise min v(vout) from=40u to=60u
meas tran most_rise max v(vout) from=40u to=60u
meas tran least_fall min v(vout) from=60u to=80u
meas tran most_fall max v(vout) from=60u to=80u
let under_rise = (before_rise - least_rise)*1e3
let over_rise = (most_rise - before_rise)*1e3
let under_fall = (before_fall - least_fall)*1e3
let over_fall = (most_fall - before_fall)*1e3
if unsettled eq 0
  echo "rise_undershoot_mv = $&under_rise"
  echo "rise_overshoot_mv = $&over_rise"
  echo "fall_undershoot_mv = $&under_fall"
  echo "fall_overshoot_mv = $&over_fall"
  let undershoot_mv = max(under_rise, under_fall)
  let overshoot_mv = max(over_rise, over_fall)
  echo "undershoot_mv = $&undershoot_mv"
  echo "overshoot_mv = $&overshoot_mv"
end

* SETTLING
* The last sample outside 1% of 1.2 V before the next edge, nan if it never settles.
let outside = abs(v(vout) - 1.2) gt 0.012
let last_up = vecmax(outside*(time ge 40e-6)*(time le 60e-6)*time)
let last_down = vecmax(outside*(time ge 60e-6)*(time le 80e-6)*time)
if last_up gt 59.9e-6
  echo "settle_up_us = nan"
else
  let settle_up = (last_up gt 40e-6)*(last_up - 40e-6)*1e6
  echo "settle_up_us = $&settle_up"
end
if last_down gt 79.9e-6
  echo "settle_down_us = nan"
else
  let settle_down = (last_down gt 60e-6)*(last_down - 60e-6)*1e6
  echo "settle_down_us = $&settle_down"
end
.endc
.end
