ZINLO50 static output error, load stepped from 0 to 50 mA, fast mode
.include $ROOT/ip/zinlo50_core.spice
.include $ROOT/ip/zinlo50.spice

* LEVELS
.param load1=0.1m load2=1m load3=5m load4=10m load5=20m load6=50m

.control
* quoted, because ngspice reads 100ua unquoted as the number 0.0001
set levelnames = ( "0ma" "100ua" "1ma" "5ma" "10ma" "20ma" "50ma" )
.endc

xdut vin 0 vref lpm vout zinlo50

.include $ROOT/benches/static_error.inc
.end
