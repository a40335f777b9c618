ZINLO50 start-up from a dead supply, 1 us and 100 us ramps, both modes
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* The 1.8 V logic rail comes up with vin, so lpm in low-power mode is min(vin, 1.8 V).
.param logic=1.8

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/startup.inc
.end
