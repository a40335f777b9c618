ZINLO50 headroom at 50 mA, supply lowered slowly, fast mode
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* The load comes on at 30 us, after the slowest start-up (about 25 us at ss_cold,
* 3.0 V), since 50 mA drawn from an output still starting pulls it below ground.
* The supply falls from 50 us to 1.2 V at 170 us, 15 to 20 mV/us.
.param iout=50m vlow=1.2 loadon=30u falltime=50u lowtime=170u

.control
set headroom
.endc

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/dropout.inc
.end
