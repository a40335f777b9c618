ZINLO load step, 0.1 to 20 to 0.1 mA in 100 ns, 100 pF, fast mode
.include $ROOT/ip/zinlo.spice
.include $ROOT/ip/core.spice

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
* rising edge at 40 us, falling edge at 50 us
iload vout 0 pwl(0 0 10u 0 11u 0.1m 40u 0.1m 40.1u 20m 50u 20m 50.1u 0.1m)
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vout) v(xdut.pg)
.save @m.xdut.xcore.xs2.xmboost.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xs1.xmcout.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xs1.xmcmir.msky130_fd_pr__pfet_01v8[id]

.control
tran 10n 60u 0 10n uic

* SETTLED LEVELS
meas tran vout_rise avg v(vout) from=39u to=40u
meas tran ripple_rise pp v(vout) from=38u to=40u
meas tran vout_fall avg v(vout) from=49u to=50u
meas tran ripple_fall pp v(vout) from=48u to=50u

* Void the run when the output has not settled before an edge, because a step from a moving output means nothing.
if abs(vout_rise - 1.2) gt 0.06 or ripple_rise gt 0.01
  echo "Error: the output is not settled near 1.2 V before the rising edge"
end
if abs(vout_fall - 1.2) gt 0.06 or ripple_fall gt 0.01
  echo "Error: the output is not settled near 1.2 V before the falling edge"
end

* UNDERSHOOT AND OVERSHOOT
meas tran vout_least min v(vout) from=40u to=50u
meas tran vout_most max v(vout) from=50u to=60u
let undershoot_mv = (vout_rise - vout_least)*1e3
let overshoot_mv = (vout_most - vout_fall)*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"

* PASS GATE SLEW
* The slew is the middle 60% of the pg fall over the time between its first 20% and 80% crossings after the edge.
meas tran pg_rest avg v(xdut.pg) from=39u to=40u
meas tran pg_least min v(xdut.pg) from=40u to=42u
let pg_fall = pg_rest - pg_least
if pg_fall lt 0.01
  echo "Error: pg does not fall on the rising load edge"
end
let pg_level_early = pg_rest - 0.2*pg_fall
let pg_level_late = pg_rest - 0.8*pg_fall
meas tran t_early when v(xdut.pg)=$&pg_level_early fall=1 from=40u to=42u
meas tran t_late when v(xdut.pg)=$&pg_level_late fall=1 from=40u to=42u
let pg_slew_v_per_us = 0.6*pg_fall/(t_late - t_early)/1e6
echo "pg_slew_v_per_us = $&pg_slew_v_per_us"

* BOOSTER
meas tran booster_peak max @m.xdut.xcore.xs2.xmboost.msky130_fd_pr__nfet_01v8[id] from=0 to=60u
let booster_peak_ua = booster_peak*1e6
echo "booster_peak_ua = $&booster_peak_ua"

* STAGE-1 CASCODE BRANCHES
meas tran out_rest avg @m.xdut.xcore.xs1.xmcout.msky130_fd_pr__pfet_01v8[id] from=39u to=40u
meas tran mir_rest avg @m.xdut.xcore.xs1.xmcmir.msky130_fd_pr__pfet_01v8[id] from=39u to=40u
if out_rest lt 1e-7 or mir_rest lt 1e-7
  echo "Error: a stage-1 cascode branch carries no current at rest"
end
meas tran out_rise min @m.xdut.xcore.xs1.xmcout.msky130_fd_pr__pfet_01v8[id] from=40u to=42u
meas tran out_fall min @m.xdut.xcore.xs1.xmcout.msky130_fd_pr__pfet_01v8[id] from=50u to=52u
meas tran mir_rise min @m.xdut.xcore.xs1.xmcmir.msky130_fd_pr__pfet_01v8[id] from=40u to=42u
meas tran mir_fall min @m.xdut.xcore.xs1.xmcmir.msky130_fd_pr__pfet_01v8[id] from=50u to=52u
let branch_out_min_ua = 1e6*((out_rise lt out_fall)*out_rise + (out_rise ge out_fall)*out_fall)
let branch_mir_min_ua = 1e6*((mir_rise lt mir_fall)*mir_rise + (mir_rise ge mir_fall)*mir_fall)
let branch_min_ua = (branch_out_min_ua lt branch_mir_min_ua)*branch_out_min_ua + (branch_out_min_ua ge branch_mir_min_ua)*branch_mir_min_ua
echo "branch_out_min_ua = $&branch_out_min_ua"
echo "branch_mir_min_ua = $&branch_mir_min_ua"
echo "branch_min_ua = $&branch_min_ua"

* SETTLING
* The last sample outside 1% of 1.2 V before the next edge, so an output that never settles prints nan.
let outside = abs(v(vout) - 1.2) gt 0.012
let last_up = vecmax(outside*(time ge 40e-6)*(time le 50e-6)*time)
let last_down = vecmax(outside*(time ge 50e-6)*(time le 60e-6)*time)
let settle_up_us = (last_up - 40e-6)*1e6
let settle_down_us = (last_down - 50e-6)*1e6
if last_up lt 40e-6
  let settle_up_us = 0
end
if last_down lt 50e-6
  let settle_down_us = 0
end
if last_up gt 49.9e-6
  echo "settle_up_us = nan"
else
  echo "settle_up_us = $&settle_up_us"
end
if last_down gt 59.9e-6
  echo "settle_down_us = nan"
else
  echo "settle_down_us = $&settle_down_us"
end
.endc
.end
