.param wake=0

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* With wake set, lpm follows the supply up to the logic level, as a logic rail that comes up with vin
* would drive it, and falls at 40 us.
vmode mode 0 pwl(0 0 {10u*min(1, logic/vdd)} {wake*min(logic, vdd)} 40u {wake*min(logic, vdd)} 40.01u 0)
rmode mode lpm 1k

* LOAD
* rising edge at 42 us, falling edge at 52 us
iload vout 0 pwl(0 0 10u 0 11u {ilow} 42u {ilow} 42.1u {ihigh} 52u {ihigh} 52.1u {ilow})
cload vout 0 100p

* STEP HOLD
* The step is held to 1 ns over the first microsecond of each edge, because the deepest part of the
* dip lasts about 20 ns. A 10 ns step read the undershoot 17 mV low at ss_hot, and 1 ns lies within
* 0.6 mV of 0.5 ns. ngspice puts a time point on every corner of a source and restarts at a tenth of
* the gap after it, so corners 2.5 ns apart give steps of 0.25 to 1 ns there, and 10 ns serves
* elsewhere.
vholdrise holdrise 0 pulse(0 1 42u 2.5n 2.5n 2.5n 7.5n 134)
vholdfall holdfall 0 pulse(0 1 52u 2.5n 2.5n 2.5n 7.5n 134)

.save v(vout) v(xdut.pg)

.control
let unsettled = 0
let undershoot_mv = 0
let overshoot_mv = 0
let pg_slew_fall_v_per_us = 1e9
let pg_slew_rise_v_per_us = 1e9
let m21_peak_ua = 1e9
let settle_up_us = 0
let settle_down_us = 0
let up_lost = 0
let down_lost = 0

* RUNS
* The fast run powers up in fast mode. The wake run powers up in low-power mode and leaves it
* at 40 us, 2 us before the rising edge.
foreach wake 0 1
  set run = fast
  if $wake gt 0
    set run = wake
  end
  alterparam wake=$wake
  reset
  tran 1n 62u 0 10n uic

  * SETTLED LEVELS
  meas tran before_rise avg v(vout) from=41u to=42u
  meas tran ripple_rise pp v(vout) from=41u to=42u
  meas tran before_fall avg v(vout) from=51u to=52u
  meas tran ripple_fall pp v(vout) from=51u to=52u

  * Void the figures when the output has not settled before an edge, because a step from a moving output means nothing.
  if abs(before_rise - 1.2) gt 0.06 or ripple_rise gt 0.01
    echo "Error: the output is not settled near 1.2 V before the rising edge of the $run run"
    let unsettled = unsettled + 1
  end
  if abs(before_fall - 1.2) gt 0.06 or ripple_fall gt 0.01
    echo "Error: the output is not settled near 1.2 V before the falling edge of the $run run"
    let unsettled = unsettled + 1
  end

  * UNDERSHOOT AND OVERSHOOT
  * Each edge is read until the next event, which takes in the dip as pg comes back after the overshoot.
  meas tran least_rise min v(vout) from=42u to=52u
  meas tran most_rise max v(vout) from=42u to=52u
  meas tran least_fall min v(vout) from=52u to=62u
  meas tran most_fall max v(vout) from=52u to=62u
  let under_rise = (before_rise - least_rise)*1e3
  let under_fall = (before_fall - least_fall)*1e3
  let over_rise = (most_rise - before_rise)*1e3
  let over_fall = (most_fall - before_fall)*1e3
  echo "undershoot_{$run}_rise_mv = $&under_rise"
  echo "undershoot_{$run}_fall_mv = $&under_fall"
  echo "overshoot_{$run}_rise_mv = $&over_rise"
  echo "overshoot_{$run}_fall_mv = $&over_fall"
  if under_rise gt undershoot_mv
    let undershoot_mv = under_rise
  end
  if under_fall gt undershoot_mv
    let undershoot_mv = under_fall
  end
  if over_rise gt overshoot_mv
    let overshoot_mv = over_rise
  end
  if over_fall gt overshoot_mv
    let overshoot_mv = over_fall
  end

  * PASS GATE SLEW
  * The slew is the middle 60% of the pg swing over the time between its 20% and 80% crossings after the edge.
  meas tran pg_high avg v(xdut.pg) from=41u to=42u
  meas tran pg_least min v(xdut.pg) from=42u to=44u
  let pg_fall = pg_high - pg_least
  if pg_fall lt 0.01
    echo "Error: pg does not fall on the rising load edge of the $run run"
  end
  let pg_early = pg_high - 0.2*pg_fall
  let pg_late = pg_high - 0.8*pg_fall
  meas tran fall_early when v(xdut.pg)=$&pg_early fall=1 from=42u to=44u
  meas tran fall_late when v(xdut.pg)=$&pg_late fall=1 from=42u to=44u
  let slew_fall = 0.6*pg_fall/(fall_late - fall_early)/1e6
  echo "pg_slew_fall_{$run}_v_per_us = $&slew_fall"
  if slew_fall lt pg_slew_fall_v_per_us
    let pg_slew_fall_v_per_us = slew_fall
  end

  meas tran pg_low avg v(xdut.pg) from=51u to=52u
  meas tran pg_most max v(xdut.pg) from=52u to=54u
  let pg_rise = pg_most - pg_low
  if pg_rise lt 0.01
    echo "Error: pg does not rise on the falling load edge of the $run run"
  end
  let pg_early = pg_low + 0.2*pg_rise
  let pg_late = pg_low + 0.8*pg_rise
  meas tran rise_early when v(xdut.pg)=$&pg_early rise=1 from=52u to=54u
  meas tran rise_late when v(xdut.pg)=$&pg_late rise=1 from=52u to=54u
  let slew_rise = 0.6*pg_rise/(rise_late - rise_early)/1e6
  echo "pg_slew_rise_{$run}_v_per_us = $&slew_rise"
  if slew_rise lt pg_slew_rise_v_per_us
    let pg_slew_rise_v_per_us = slew_rise
  end

  * M21
  * peak sink of both parts after the falling edge, where the deck reads it
  if $?m21probe
    meas tran m21_peak max i(vm21) from=52u to=54u
    let peak = m21_peak*1e6
    echo "m21_peak_{$run}_ua = $&peak"
    if peak lt m21_peak_ua
      let m21_peak_ua = peak
    end
  end

  * SETTLING
  * The last sample outside 1% of 1.2 V before the next edge, so an output that never settles prints nan.
  let outside = abs(v(vout) - 1.2) gt 0.012
  let last_up = vecmax(outside*(time ge 42e-6)*(time le 52e-6)*time)
  let last_down = vecmax(outside*(time ge 52e-6)*(time le 62e-6)*time)
  let settle_up = (last_up gt 42e-6)*(last_up - 42e-6)*1e6
  let settle_down = (last_down gt 52e-6)*(last_down - 52e-6)*1e6
  if last_up gt 51.9e-6
    echo "settle_up_{$run}_us = nan"
    let up_lost = 1
  else
    echo "settle_up_{$run}_us = $&settle_up"
  end
  if last_down gt 61.9e-6
    echo "settle_down_{$run}_us = nan"
    let down_lost = 1
  else
    echo "settle_down_{$run}_us = $&settle_down"
  end
  if settle_up gt settle_up_us
    let settle_up_us = settle_up
  end
  if settle_down gt settle_down_us
    let settle_down_us = settle_down
  end
end

* WORST OVER BOTH RUNS
if unsettled eq 0
  echo "undershoot_mv = $&undershoot_mv"
  echo "overshoot_mv = $&overshoot_mv"
end
echo "pg_slew_fall_v_per_us = $&pg_slew_fall_v_per_us"
echo "pg_slew_rise_v_per_us = $&pg_slew_rise_v_per_us"
if $?m21probe
  echo "m21_peak_ua = $&m21_peak_ua"
end
if up_lost gt 0
  echo "settle_up_us = nan"
else
  echo "settle_up_us = $&settle_up_us"
end
if down_lost gt 0
  echo "settle_down_us = nan"
else
  echo "settle_down_us = $&settle_down_us"
end
.endc
