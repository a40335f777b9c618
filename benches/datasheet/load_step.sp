ZINLO load step waveform, 0.1 to 20 to 0.1 mA in 100 ns, 100 pF, fast mode, for the datasheet
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
vsup vin 0 pwl(0 0 10u {vdd})
vrefsrc refsrc 0 0.8
rref refsrc vref 1k
cref vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
* Edges at 42 us and 52 us as in the signed-off load step. vmeter reads the load current.
vmeter vout load 0
iload load 0 pwl(0 0 10u 0 11u 0.1m 42u 0.1m 42.1u 20m 52u 20m 52.1u 0.1m)
cload vout 0 100p

xdut vin 0 vref lpm vout zinlo

.save v(vout) v(xdut.pg) i(vmeter)

.control
set wr_singlescale
set wr_vecnames
* The step is the signed-off bench's, so the peaks printed here match its rows.
tran 1n 62u 0 1n uic

wrdata load_step.txt v(vout) v(xdut.pg) i(vmeter)

* PEAKS
meas tran before_rise avg v(vout) from=41u to=42u
meas tran least_rise min v(vout) from=42u to=52u
meas tran before_fall avg v(vout) from=51u to=52u
meas tran most_fall max v(vout) from=52u to=62u
let undershoot = (before_rise - least_rise)*1e3
let overshoot = (most_fall - before_fall)*1e3
echo "rise_undershoot_mv = $&undershoot"
echo "fall_overshoot_mv = $&overshoot"
.endc
.end
