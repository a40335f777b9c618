* ZINLO output-capacitor-less LDO
.subckt zinlo vin vss vref lpm vout
xbias vin vss lpm nb nc pb pc ffon zinlo_bias
xcore vin vss vref fb fb vout n1 pg ffon nb nc pb pc zinlo_core
xpass vin vss pg n1 vout ffon zinlo_pass
.ends zinlo
