ZINLO loop gain in fast mode on a dense grid, to check that loop_fast's grid finds the least margin
.param lowpower=0 logic={vdd}

.control
set loads = ( 0 10u 20u 30u 50u 70u 100u 130u 160u 200u 250u 300u 400u 500u 700u 1m 1.5m 2m 3m 5m 10m 20m )
set loadnames = ( i0 i10u i20u i30u i50u i70u i100u i130u i160u i200u i250u i300u i400u i500u i700u i1m i1m5 i2m i3m i5m i10m i20m )
set caps = ( 0 1p 2p 3p 5p 7p 10p 30p 50p 70p 100p )
set capnames = ( c0p c1p c2p c3p c5p c7p c10p c30p c50p c70p c100p )
.endc

* REGULATOR BY BLOCK
* The pass block drives vout and the core senses it as vsense.
xbias vin 0 lpm nb nc pb pc ffon zinlo_bias
xcore vin 0 vref fb fbi vsense n1 pg ffon nb nc pb pc zinlo_core
xpass vin 0 pg n1 vout ffon zinlo_pass

.include $ROOT/benches/loop.inc
.end
