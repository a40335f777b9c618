ZINLO start-up from a dead supply, 1 us and 100 us ramps, both modes
.include $ROOT/ip/zinlo.spice

* LEVELS
* lpm tied to vin in low-power mode
.param logic={vdd}

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/startup.inc
.end
