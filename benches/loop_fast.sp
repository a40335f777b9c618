ZINLO loop gain in fast mode, broken by double injection at the divider tap and at the output
.param lowpower=0 logic={vdd}

.control
* The output break has two valleys: 100 pF at 200 to 500 uA, and 2 to 5 pF
* at 2 to 10 mA. Both fall between the points of a coarser grid.
set loads = ( 0 30u 100u 200u 300u 500u 1m 3m 10m 20m )
set loadnames = ( i0 i30u i100u i200u i300u i500u i1m i3m i10m i20m )
set caps = ( 0 2p 5p 10p 30p 50p 100p )
set capnames = ( c0p c2p c5p c10p c30p c50p c100p )
.endc

* REGULATOR BY BLOCK
* The pass block drives vout and the core senses it as vsense.
xbias vin 0 lpm nb nc pb pc ffon zinlo_bias
xcore vin 0 vref fb fbi vsense n1 pg ffon nb nc pb pc zinlo_core
xpass vin 0 pg n1 vout ffon zinlo_pass

.include $ROOT/benches/loop.inc
.end
