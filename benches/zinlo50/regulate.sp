ZINLO50 whole regulator, start-up, load steps and mode changes
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* 50 mA step in fast mode, 2 mA in low-power mode, lpm from 1.8 V logic
.param ifast=50m ilp=2m logic=1.8

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/regulate.inc
.end
