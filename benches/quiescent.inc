* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
* low-power mode from 40 us, lpm driven to the logic level
vmode mode 0 pwl(0 0 40u 0 40.005u {logic})
rmode mode lpm 1k

.save v(vout) i(vsup)

.control
tran 20n 100u 0 50n uic

* FAST MODE
meas tran supply_fast avg i(vsup) from=36u to=40u
meas tran supply_fast_early avg i(vsup) from=36u to=38u
meas tran supply_fast_late avg i(vsup) from=38u to=40u
meas tran vout_fast_least min v(vout) from=36u to=40u
meas tran vout_fast_most max v(vout) from=36u to=40u

* LOW-POWER MODE
meas tran supply_low avg i(vsup) from=96u to=100u
meas tran supply_low_early avg i(vsup) from=96u to=98u
meas tran supply_low_late avg i(vsup) from=98u to=100u
meas tran vout_low_least min v(vout) from=96u to=100u
meas tran vout_low_most max v(vout) from=96u to=100u

* Void the run when the output is off or still moving, because its supply current is then no idle current.
if abs(vout_fast_least - 1.2) gt 0.024 or abs(vout_fast_most - 1.2) gt 0.024
  echo "Error: the output is not within 2% of 1.2 V in the fast-mode window"
end
if abs(vout_low_least - 1.2) gt 0.024 or abs(vout_low_most - 1.2) gt 0.024
  echo "Error: the output is not within 2% of 1.2 V in the low-power window"
end
if abs(supply_fast_early - supply_fast_late) gt 0.05*abs(supply_fast)
  echo "Error: the fast-mode supply current is still moving"
end
if abs(supply_low_early - supply_low_late) gt 0.05*abs(supply_low)
  echo "Error: the low-power supply current is still moving"
end

* ngspice counts a source's current from its positive node through the source, so a supply that delivers current reads negative.
let iq_fast_ua = -supply_fast*1e6
let iq_lp_ua = -supply_low*1e6
echo "iq_fast_ua = $&iq_fast_ua"
echo "iq_lp_ua = $&iq_lp_ua"
.endc
