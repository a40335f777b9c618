ZINLO dropout at 20 mA, supply lowered slowly, fast mode
.include $ROOT/ip/zinlo.spice

* LEVELS
* load on at 10 us, supply down from 30 us to 1.1 V at 70 us
.param iout=20m vlow=1.1 loadon=10u falltime=30u lowtime=70u

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/dropout.inc
.end
