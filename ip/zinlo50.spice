* ZINLO50 output-capacitor-less LDO, 50 mA from a 3.3 V rail
.subckt zinlo50 vin vss vref lpm vout
xbias vin vss lpm nb nc pb nch pch ffon zinlo50_bias
xcore vin vss vref fb fb vout n1 pg ffon nb nc pb nch pch zinlo50_core
xpass vin vss pg n1 vout ffon zinlo50_pass
.ends zinlo50
