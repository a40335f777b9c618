ZINLO50 idle ripple at no load and 0.1 mA, 0 and 100 pF, in fast and low-power mode
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
* lpm from 1.8 V logic
.param logic=1.8

* SETTLING
* The slowest start-up came within 50 uV of the output's mean 25.2 us after the ramp (ss_cold,
* 3.0 V), and the mode change 14.9 us after lpm rose (ss_cold, 3.6 V).
.param wake=31u modesettle=18u

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/idle_ripple.inc
.end
