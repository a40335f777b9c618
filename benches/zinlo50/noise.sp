ZINLO50 output noise in fast mode at 10 mA
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
.param iout=10m

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/noise.inc
.end
