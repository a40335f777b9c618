* SUPPLY AND REFERENCE
* The supply falls from falltime to vlow at about 20 mV/us, slow against the loop, so the output follows it quasi-statically.
vsup vin 0 pwl(0 0 10u {vdd} {falltime} {vdd} {lowtime} {vlow})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p
.csparam supplyend={lowtime}
.csparam supplyfall={falltime}

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
iload vout 0 pwl(0 0 {loadon} 0 {loadon+2u} {iout})
cload vout 0 100p

.save v(vout) v(vin) v(xdut.pg)

.control
tran 20n $&supplyend 0 20n uic

* REGULATED OUTPUT
let readstart = supplyfall - 1e-6
let ripplestart = supplyfall - 2e-6
meas tran vreg avg v(vout) from=$&readstart to=$&supplyfall
meas tran vreg_ripple pp v(vout) from=$&ripplestart to=$&supplyfall
if abs(vreg - 1.2) gt 0.06 or vreg_ripple gt 0.01
  echo "Error: the output is not settled near 1.2 V at full load and the full supply"
end

* DROPOUT POINT
let vout_low = 0.99*vreg
meas tran t_drop when v(vout)=$&vout_low fall=1 from=$&supplyfall to=$&supplyend
meas tran vin_drop find v(vin) at=t_drop
meas tran vout_drop find v(vout) at=t_drop
meas tran pg_drop find v(xdut.pg) at=t_drop
let dropout_mv = (vin_drop - vout_drop)*1e3
echo "dropout_mv = $&dropout_mv"
if $?headroom
  echo "headroom_v = $&vin_drop"
end
echo "pg_v = $&pg_drop"
echo "vreg_v = $&vreg"
.endc
