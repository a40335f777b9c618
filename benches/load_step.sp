ZINLO load step, 0.1 to 20 to 0.1 mA in 100 ns, 100 pF, settled in fast mode and 2 us after low-power mode

* LEVELS
* lpm tied to vin in low-power mode
.param ilow=0.1m ihigh=20m logic={vdd}

* KLU solves this deck about 15% faster than the default solver with the same
* figures. The variant's deck keeps the default, because KLU stalls there at ss_hot.
.option klu

* REGULATOR
* M21's current is read where the pass block's vss port meets ground, because
* the drawn block keeps no device names to probe.
.subckt zinlo_m21 vin vss vref lpm vout vss21
xbias vin vss lpm nb nc pb pc ffon zinlo_bias
xcore vin vss vref fb fb vout n1 pg ffon nb nc pb pc zinlo_core
xpass vin vss21 pg n1 vout ffon zinlo_pass
.ends zinlo_m21

xdut vin 0 vref lpm vout vss21 zinlo_m21
vm21 vss21 0 0
.save i(vm21)

.control
set m21probe
.endc

.include $ROOT/benches/load_step.inc
.end
