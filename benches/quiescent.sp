ZINLO quiescent current, no load, fast then low-power mode
.include $ROOT/ip/zinlo.spice

* LEVELS
* lpm is tied to vin for low-power mode
.param logic={vdd}

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/quiescent.inc
.end
