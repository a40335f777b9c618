ZINLO dropout at 20 mA, supply lowered slowly, fast mode
.include $ROOT/ip/zinlo.spice

* LEVELS
* supply down to 1.1 V at 70 us
.param iout=20m vlow=1.1 lowtime=70u

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/dropout.inc
.end
