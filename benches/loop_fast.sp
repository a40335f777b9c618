ZINLO loop gain in fast mode, broken by double injection at the divider tap and at the output
.param lowpower=0

.control
* The least margin sits at the output break with 100 pF between 100 and 300 uA,
* so the light loads are close together.
set loads = ( 0 30u 100u 200u 300u 500u 1m 3m 20m )
set loadnames = ( i0 i30u i100u i200u i300u i500u i1m i3m i20m )
set caps = ( 0 10p 30p 50p 100p )
set capnames = ( c0p c10p c30p c50p c100p )
.endc

.include $ROOT/benches/loop.inc
.end
