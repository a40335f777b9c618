.param ramp=1e-6 lowpower=0

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 {ramp} {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* In low-power mode lpm follows the supply through its 1 kOhm up to the logic level, as a logic rail
* that comes up with vin would drive it.
bmode mode 0 v = {lowpower}*min(v(vin), {logic})
rmode mode lpm 1k

* LOAD
cload vout 0 100p

.save v(vout)

.control
set worst_error = 0
set worst_settle = 0
set unsettled = 0

* CASES
* Every case is a fresh run from all nodes at 0, read over the last microsecond of the 30 us after its ramp.
foreach lowpower 0 1
  foreach ramp 1e-6 100e-6
    alterparam lowpower=$lowpower
    alterparam ramp=$ramp
    reset
    let stop = $ramp + 30e-6
    tran 20n $&stop 0 20n uic

    set mode = fast
    if $lowpower gt 0
      set mode = lp
    end
    set span = "1us"
    if $ramp gt 10e-6
      set span = "100us"
    end

    let deviation = abs(v(vout) - 1.2)
    let error = vecmax(deviation*(time ge stop - 1e-6))/1.2*100
    echo "err_{$mode}_{$span}_pct = $&error"
    let last = vecmax((deviation gt 0.024)*(time ge $ramp)*time)
    let settle = (last gt $ramp)*abs(last - $ramp)*1e6
    if last gt stop - 0.2e-6
      set unsettled = 1
      echo "settle_{$mode}_{$span}_us = nan"
    else
      echo "settle_{$mode}_{$span}_us = $&settle"
    end

    let former = $worst_error
    if error gt former
      set worst_error = "$&error"
    end
    let former = $worst_settle
    if settle gt former
      set worst_settle = "$&settle"
    end
  end
end

* WORST CASE
echo "error_pct = $worst_error"
if $unsettled gt 0
  echo "settle_us = nan"
else
  echo "settle_us = $worst_settle"
end
.endc
