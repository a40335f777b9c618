ZINLO whole regulator, start-up, load steps and mode changes
.include $ROOT/ip/zinlo.spice

* LEVELS
* 20 mA step in fast mode, 2 mA in low-power mode, lpm tied to vin
.param ifast=20m ilp=2m logic={vdd}

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/regulate.inc
.end
