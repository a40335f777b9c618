ZINLO50 quiescent current, no load, fast then low-power mode
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* lpm driven to 0 or 1.8 V
.param logic=1.8

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/quiescent.inc
.end
