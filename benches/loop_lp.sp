ZINLO loop gain in low-power mode, broken by double injection at the divider tap and at the output
.param lowpower=1

.control
set loads = ( 0 100u 2m )
set loadnames = ( i0 i100u i2m )
.endc

.include $ROOT/benches/loop.inc
.end
