ZINLO output noise density from 10 Hz to 100 kHz at 10 mA, fast mode, for the datasheet
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
* The reference's source resistance is noiseless, as in the signed-off noise row.
vsupply vin 0 {vdd}
vreference reference 0 dc 0.8 ac 1
rreference reference vref 1k noisy=0
creference vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* REGULATOR AND LOAD
xdut vin 0 vref lpm vout zinlo
iload vout 0 dc 10m

.control
set wr_singlescale
set wr_vecnames
op
noise v(vout) vreference dec 20 10 100k
let total_uv = onoise_total*1e6
echo "vrms_uv = $&total_uv"

* The spectrum sits in the plot before the totals.
setplot previous
let density_nv = onoise_spectrum*1e9
wrdata noise.txt density_nv
.endc
.end
