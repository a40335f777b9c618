* TIMING
* The deck sets wake (from the end of the ramp to the first window) and modesettle. Every settling
* time is about 20% past the slowest time, over the corners and both supply ends, at which the
* output came within 50 uV of its window's mean in runs with 15 to 40 us after each change. The
* capacitor joins and leaves at the output's level and kicks it by under 25 uV, so it gets 0.5 us.
.param ramp=2u window=10u edge=100n
.param fastsettle=3u lpsettle=8u capsettle=0.5u
.param w1={ramp + wake}
.param w2={w1 + window + capsettle}
.param w3={w2 + window + fastsettle}
.param w4={w3 + window + capsettle}
.param w5={w4 + window + modesettle}
.param w6={w5 + window + capsettle}
.param w7={w6 + window + lpsettle}
.param w8={w7 + window + capsettle}
.param finish={w8 + window}
.csparam w1={w1} w2={w2} w3={w3} w4={w4} w5={w5} w6={w6} w7={w7} w8={w8}
.csparam finish={finish} window={window}

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 {ramp} {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* fast mode for the first four windows, low-power mode for the last four
vmode mode 0 pwl(0 0 {w4 + window} 0 {w4 + window + 5n} {logic})
rmode mode lpm 1k

* LOAD
* 0.1 mA in windows 3 to 6
iload vout 0 pwl(0 0 {w2 + window} 0 {w2 + window + edge} 0.1m {w6 + window} 0.1m
+ {w6 + window + edge} 0)

* LOAD CAPACITANCE
* 100 pF in windows 2, 3, 6 and 7. Out of circuit the capacitor follows a copy of vout through
* 1 kOhm, so it joins the output at the output's own level.
vcapin capin 0 pwl(0 0 {w1 + window} 0 {w1 + window + edge} 1 {w3 + window} 1
+ {w3 + window + edge} 0 {w5 + window} 0 {w5 + window + edge} 1 {w7 + window} 1
+ {w7 + window + edge} 0)
ecopy copy 0 vout 0 1
bjoin vout cap i = v(vout, cap)*(1e-9 + v(capin))
bfollow copy cap i = v(copy, cap)*1e-3*(1 - v(capin))
cload cap 0 100p

.save v(vout)

.control
* TIME STEP
* The step is held to 4 ns throughout. A planted 2 uA current at the output read within 0.2% of a
* 2 ns step at 20 and 30 MHz, and 6% and 12% low at 45 and 60 MHz with no load in low-power mode,
* where the output's impedance peaks. A breakpoint grid over the windows alone restarts at a tenth
* of the gap and at first order after every corner, and one that read 60 MHz as well as a 3 ns
* step took 1.3 times that step's points for each microsecond of window.
tran 10n $&finish 0 4n uic

* WINDOWS
let starts = vector(8)
let starts[0] = w1
let starts[1] = w2
let starts[2] = w3
let starts[3] = w4
let starts[4] = w5
let starts[5] = w6
let starts[6] = w7
let starts[7] = w8
let ripples = vector(8)
let adrift = 0
let index = 0
foreach name fast_0ua_0pf fast_0ua_100pf fast_100ua_100pf fast_100ua_0pf lp_100ua_0pf lp_100ua_100pf lp_0ua_100pf lp_0ua_0pf
  let start = starts[index]
  let stop = start + window
  meas tran ripple pp v(vout) from=$&start to=$&stop
  meas tran level avg v(vout) from=$&start to=$&stop
  let ripples[index] = ripple*1e3
  let figure = ripples[index]
  echo "ripple_{$name}_mv = $&figure"
  echo "mean_{$name}_v = $&level"
  * Ripple on an output that never regulated means nothing, so such a window voids the figure.
  if abs(level - 1.2) gt 0.06
    echo "Error: the output averages $&level V in window $name, more than 5% from 1.2 V"
    let adrift = adrift + 1
  end
  let index = index + 1
end

* WORST WINDOW
let ripple_mv = vecmax(ripples)
if adrift eq 0
  echo "ripple_mv = $&ripple_mv"
end
.endc
