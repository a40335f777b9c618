ZINLO idle ripple at no load and 0.1 mA, 0 and 100 pF, in fast and low-power mode
.include $ROOT/ip/zinlo.spice

* LEVELS
* lpm tied to vin in low-power mode
.param logic={vdd}

* SETTLING
* The slowest start-up came within 50 uV of the output's mean 15.6 us after the ramp (ss_hot,
* 1.6 V), and the mode change 11.8 us after lpm rose (ss_hot, 1.95 V).
.param wake=19u modesettle=14u

* KLU took 7 to 17% less time than the default solver in trials, with the same worst window.
.option klu

xdut vin 0 vref lpm vout zinlo

.include $ROOT/benches/idle_ripple.inc
.end
