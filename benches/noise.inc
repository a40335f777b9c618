* SUPPLY AND REFERENCE
* The reference's source resistance is noiseless to keep its noise out of the figure.
vsupply vin 0 {vdd}
vreference reference 0 dc 0.8 ac 1
rreference reference vref 1k noisy=0
creference vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* LOAD
iload vout 0 dc {iout}

.control
op
let outputlevel = v(vout)
echo "vout_v = $&outputlevel"

* integrated noise
noise v(vout) vreference dec 40 10 100k
let total = onoise_total*1e6
echo "vrms_uv = $&total"

* density at 1 kHz
* noise leaves the totals plot current, and the spectrum sits in the plot before it.
setplot previous
let logf = ln(real(frequency))
let k = 0
while real(frequency[k+1]) lt 1k
  let k = k + 1
end
let share = (ln(1k) - logf[k])/(logf[k+1] - logf[k])
let density = 1e9*exp(ln(onoise_spectrum[k]) + share*(ln(onoise_spectrum[k+1]) - ln(onoise_spectrum[k])))
echo "density_1khz_nv = $&density"
.endc
