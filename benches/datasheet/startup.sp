ZINLO start-up waveforms from a dead supply, 1 us and 100 us ramps, both modes, for the datasheet
.include $ROOT/ip/zinlo.spice
.param ramp=1e-6 lowpower=0

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 {ramp} {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* In low-power mode lpm follows the supply through its 1 kOhm, as if tied to vin.
bmode mode 0 v = {lowpower}*v(vin)
rmode mode lpm 1k

* LOAD
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vin) v(vout)

.control
set wr_singlescale
set wr_vecnames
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
    let final = v(vout)[length(time) - 1]
    echo "vout_{$mode}_{$span}_v = $&final"
    wrdata startup_{$mode}_{$span}.txt v(vin) v(vout)
  end
end
.endc
.end
