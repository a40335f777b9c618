ZINLO50 loop gain in low-power mode, broken by double injection at the divider tap and at the output
.include $ROOT/ip/zinlo50_core.spice

* LEVELS
* lpm from 1.8 V logic
.param lowpower=1 logic=1.8

.control
set loads = ( 0 30u 100u 200u 300u 500u 1m 2m )
set loadnames = ( i0 i30u i100u i200u i300u i500u i1m i2m )
set caps = ( 0 2p 5p 10p 30p 50p 100p )
set capnames = ( c0p c2p c5p c10p c30p c50p c100p )
.endc

* REGULATOR BY BLOCK
* The pass block drives vout and the core senses it as vsense.
xbias vin 0 lpm nb nc pb nch pch ffon zinlo50_bias
xcore vin 0 vref fb fbi vsense n1 pg ffon nb nc pb nch pch zinlo50_core
xpass vin 0 pg n1 vout ffon zinlo50_pass

.include $ROOT/benches/loop.inc
.end
