ZINLO output against a slowly falling supply at 20 mA, fast mode, for the datasheet
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
* Run with vdd at 1.95 V. The supply falls at about 20 mV/us from 30 us, slow against the loop.
vsup vin 0 pwl(0 0 10u {vdd} 30u {vdd} 72u 1.1)
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
iload vout 0 pwl(0 0 10u 0 12u 20m)
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vout) v(vin)

.control
set wr_singlescale
set wr_vecnames
tran 20n 72u 0 20n uic
meas tran vreg avg v(vout) from=29u to=30u
wrdata dropout.txt v(vin) v(vout)
.endc
.end
