* SUPPLY AND REFERENCE
vsupply vin 0 dc {vdd} ac 1
vreference reference 0 0.8
rreference reference vref 1k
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

ac lin 1 10k 10k
let rejection = -db(v(vout)/v(vin))
echo "psr_db = $&rejection"

ac lin 1 1meg 1meg
let rejection = -db(v(vout)/v(vin))
echo "psr_1mhz_db = $&rejection"
.endc
