ZINLO50 headroom at 50 mA, supply lowered slowly, fast mode
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* supply down to 1.2 V at 150 us, 15 to 20 mV/us from 3.0 or 3.6 V
.param iout=50m vlow=1.2 lowtime=150u

.control
set headroom
.endc

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/dropout.inc
.end
