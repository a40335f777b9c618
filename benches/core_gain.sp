ZINLO core open-loop DC gain from fbi to pg
.include $ROOT/ip/bias.spice

* SUPPLY, REFERENCE AND OUTPUT
vsup vin 0 {vdd}
vref vref 0 0.8
vout vout 0 1.2

* BIAS
* lpm low, so the bias runs in fast mode and drives ffon high
xbias vin 0 0 nb nc pb pc ffon zinlo_bias

* INPUT
* The servo holds pg at 1 V through a 1 MH choke, so the DC point is set
* while the loop is open at every frequency of the sweep.
bservo servo 0 v = 0.8 - (v(pg) - 1.0)
lservo servo fbi 1e6
cin fbi ac_in 1
vin_ac ac_in 0 dc 0 ac 1

* LOAD
* pass device's gate
cpass pg 0 1.5p

xdut vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core

.control
op
print v(pg) v(n1) v(fbi) v(nb) v(pb)
ac dec 5 1 10
let gain = vdb(pg) - vdb(fbi)
meas ac gain_db find gain at=10
echo "gain_db = $&gain_db"
.endc
.end
