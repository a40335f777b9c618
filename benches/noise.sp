ZINLO output noise in fast mode at 10 mA
.include $ROOT/ip/zinlo.spice

* LEVELS
.param iout=10m

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/noise.inc
.end
