ZINLO pass block drop at 20 mA with its gate held low
* The supply rises with 20 mA drawn from the output until the output reaches
* 1.188 V, 1% below 1.2 V, where the specification counts dropout. The gate
* sits at vgate and M21 is off with n1 at 0 V, so the drop is the pass device's.

.param vgate=0

* SUPPLY AND PINS
vsup vin 0 1.3
vgate gatedrive 0 {vgate}
rgate gatedrive pg 1k
vn1 n1drive 0 0
rn1 n1drive n1 1k
vffon ffondrive 0 {vdd}
rffon ffondrive ffon 1k

* LOAD
iload vout 0 20m

xdut vin 0 pg n1 vout ffon zinlo_pass

.control
dc vsup 1.3 1.95 1m
meas dc vin_drop when v(vout)=1.188 rise=1
let drop_mv = (vin_drop - 1.188)*1e3
echo "drop_mv = $&drop_mv"
.endc
.end
