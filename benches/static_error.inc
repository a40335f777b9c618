* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
* no load until 30 us, then up to six loaded levels, 1 us edges, each level held for 6 us and read in its last microsecond
iload vout 0 pwl(0 0 30u 0 31u {load1} 36u {load1} 37u {load2} 42u {load2} 43u {load3} 48u {load3}
+ 49u {load4} 54u {load4} 55u {load5} 60u {load5} 61u {load6})
cload vout 0 100p

.save v(vout)

.control
* The run ends with the last level that the deck names.
let count = 0
foreach name $levelnames
  let count = count + 1
end
let stop = 24e-6 + 6e-6*count
tran 20n $&stop 0 50n uic

* SETTLED LEVELS
let levels = vector(count)
let ripples = vector(count)
let index = 0
foreach name $levelnames
  let from = 29e-6 + 6e-6*index
  let to = from + 1e-6
  meas tran level_{$name} avg v(vout) from=$&from to=$&to
  meas tran ripple_{$name} pp v(vout) from=$&from to=$&to
  let levels[index] = level_{$name}
  let ripples[index] = ripple_{$name}
  let index = index + 1
end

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
