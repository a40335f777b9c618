ZINLO phase margin at 20 mA and 100 pF, double-injection break against an inductor break

* SUPPLY AND MODE
vsupply vin 0 {vdd}
vmode mode 0 0
rmode mode lpm 1k

* DOUBLE-INJECTION COPY
vreference reference 0 0.8
rreference reference vref 1k
creference vref 0 10p
xbias vin 0 lpm nb nc pb pc ffon zinlo_bias
xcore vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core
xpass vin 0 pg n1 vout ffon zinlo_pass
vinject fbi fb dc 0 ac 0
iinject 0 fbi dc 0 ac 0
iload vout 0 dc 20m
cload vout 0 100p

* INDUCTOR COPY
* A reference and bias of its own keep the two injections apart.
vreference_coil reference_coil 0 0.8
rreference_coil reference_coil vref_coil 1k
creference_coil vref_coil 0 10p
xbias_coil vin 0 lpm nb_coil nc_coil pb_coil pc_coil ffon_coil zinlo_bias
xcore_coil vin 0 vref_coil fb_coil fbi_coil vout_coil n1_coil pg_coil ffon_coil nb_coil nc_coil pb_coil pc_coil zinlo_core
xpass_coil vin 0 pg_coil n1_coil vout_coil ffon_coil zinlo_pass
lbreak fb_coil fbi_coil 1k
cdrive drive fbi_coil 1
vdrive drive 0 dc 0 ac 0
iload_coil vout_coil 0 dc 20m
cload_coil vout_coil 0 100p

.control
op
let tianlevel = v(vout)
let coillevel = v(vout_coil)
echo "vout_tian_v = $&tianlevel"
echo "vout_inductor_v = $&coillevel"

* voltage injection and inductor drive
alter @vinject[acmag] = 1
alter @vdrive[acmag] = 1
ac dec 40 1 1g
let voltagegain = -v(fb)/v(fbi)
let coilgain = -v(fb_coil)/v(fbi_coil)
set voltageplot = $curplot

* current injection
* i(vinject) is the part of the 1 A put into fbi that flows on into the divider tap.
alter @vinject[acmag] = 0
alter @vdrive[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
let returned = i(vinject)
let currentgain = returned/(1 - returned)
let fromvoltage = {$voltageplot}.voltagegain
let tiangain = (fromvoltage*currentgain - 1)/(fromvoltage + currentgain + 2)
let inductorgain = {$voltageplot}.coilgain
let logf = ln(real(frequency))

* worst unity-gain crossing of each
let broken = 0
foreach breakname tian inductor
  let gaindb = db({$breakname}gain)
  let phase = 180/pi*cph({$breakname}gain)
  * The dominant pole can sit below 1 Hz, so the gain may lag there, but it never leads.
  if phase[0] gt 45
    echo "Error: $breakname loop gain leads at 1 Hz, so its feedback is positive"
    let broken = broken + 1
  end
  let crossings = 0
  let margin = 1e9
  let ugf = 0
  let k = 0
  while k lt length(gaindb) - 1
    if (gaindb[k] gt 0) ne (gaindb[k+1] gt 0)
      let share = gaindb[k]/(gaindb[k] - gaindb[k+1])
      let here = 180 + phase[k] + share*(phase[k+1] - phase[k])
      let crossings = crossings + 1
      if here lt margin
        let margin = here
        let ugf = exp(logf[k] + share*(logf[k+1] - logf[k]))/1e6
      end
    end
    let k = k + 1
  end
  if crossings eq 0
    echo "Error: $breakname loop gain never crosses unity between 1 Hz and 1 GHz"
    let broken = broken + 1
  else
    if crossings gt 1
      echo "note: $breakname loop gain crosses unity $&crossings times, the worst crossing is reported"
    end
    let {$breakname}margin = margin
    echo "pm_{$breakname}_deg = $&margin"
    echo "ugf_{$breakname}_mhz = $&ugf"
  end
end

if broken eq 0
  let difference = inductormargin - tianmargin
  echo "pm_diff_deg = $&difference"
end
.endc
.end
