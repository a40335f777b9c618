ZINLO loop gain at the divider tap, 100 uA and 20 mA, 100 pF, fast mode, for the datasheet

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference reference 0 0.8
rreference reference vref 1k
creference vref 0 10p

* MODE PIN
vmode mode 0 0
rmode mode lpm 1k

* REGULATOR BY BLOCK
xbias vin 0 lpm nb nc pb pc ffon zinlo_bias
xcore vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core
xpass vin 0 pg n1 vout ffon zinlo_pass

* BREAK AT THE DIVIDER TAP
* Both injections are zero at DC, so the operating point has the loop closed.
vinject fbi fb dc 0 ac 0
iinject 0 fbi dc 0 ac 0

* LOAD
iload vout 0 dc 100u
cload vout 0 100p

.save v(vout) v(fb) v(fbi) i(vinject)

.control
set wr_singlescale
set wr_vecnames

foreach load 100u 20m
  alter iload dc = $load
  op
  let level = v(vout)
  echo "vout_i{$load}_v = $&level"

  alter @iinject[acmag] = 0
  alter @vinject[acmag] = 1
  ac dec 20 1 1g
  let ratio = -v(fb)/v(fbi)
  set byvoltage = $curplot

  * The source current is the share of the injected 1 A that returns into the divider tap.
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1 1g
  let share = i(vinject)
  let bycurrent = share/(1 - share)

  * Tian's combination of the two injections
  let tv = {$byvoltage}.ratio
  let loop = (tv*bycurrent - 1)/(tv + bycurrent + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  wrdata loop_i{$load}.txt gain_db phase_deg
end
.endc
.end
