ZINLO supply rejection from 10 Hz to 10 MHz at 10 mA, fast mode, for the datasheet
.include $ROOT/ip/zinlo.spice

* SUPPLY AND REFERENCE
vsupply vin 0 dc {vdd} ac 1
vreference reference 0 0.8
rreference reference vref 1k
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
let outputlevel = v(vout)
echo "vout_v = $&outputlevel"

ac dec 20 10 10meg
let psr_db = -db(v(vout)/v(vin))
wrdata psr.txt psr_db
.endc
.end
