ZINLO loop gain in fast mode, broken by double injection at the divider tap and at the output
.param lowpower=0

.control
set loads = ( 0 100u 1m 20m )
set loadnames = ( i0 i100u i1m i20m )
.endc

.include $ROOT/benches/loop.inc
.end
