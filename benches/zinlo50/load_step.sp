ZINLO50 load step, 0.1 to 50 to 0.1 mA in 100 ns, 100 pF, settled in fast mode and 2 us after low-power mode
.include $ROOT/ip/zinlo50_core.spice

* LEVELS
* lpm from 1.8 V logic
.param ilow=0.1m ihigh=50m logic=1.8

* REGULATOR
* M21's current is read where the pass block's vss port meets ground, as on the 1.2 V macro.
.subckt zinlo50_m21 vin vss vref lpm vout vss21
xbias vin vss lpm nb nc pb nch pch ffon zinlo50_bias
xcore vin vss vref fb fb vout n1 pg ffon nb nc pb nch pch zinlo50_core
xpass vin vss21 pg n1 vout ffon zinlo50_pass
.ends zinlo50_m21

xdut vin 0 vref lpm vout vss21 zinlo50_m21
vm21 vss21 0 0
.save i(vm21)

.control
set m21probe
.endc

.include $ROOT/benches/load_step.inc
.end
