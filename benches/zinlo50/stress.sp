ZINLO50 device stress over start-up, the load step, low-power mode and a 3.0 to 3.6 V line step
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* lpm from 1.8 V logic
.param ilow=0.1m ihigh=50m logic=1.8 line_low=3.0 line_high=3.6

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/stress.inc
.end
