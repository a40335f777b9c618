ZINLO50 supply rejection in fast mode at 25 mA
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
.param iout=25m

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/psr.inc
.end
