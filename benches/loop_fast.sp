ZINLO loop gain in fast mode, broken between fb and fbi by double injection
.include $ROOT/ip/core.spice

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

* LOOP BREAK
* Both injections are zero at DC, which keeps the loop closed for the operating point.
* The stage-1 gate stays on the divider tap, where an inductor break would hide its pole.
vinject fbi fb dc 0 ac 0
iinject 0 fbi dc 0 ac 0

* LOAD
iload vout 0 dc 0
cload vout 0 0

.control
set loads = ( 0 100u 1m 20m )
set loadnames = ( i0 i100u i1m i20m )
set caps = ( 0 10p 100p )
set capnames = ( c0p c10p c100p )
let worst = 1e9
let reportugf = 0
let broken = 0

let il = 1
repeat 4
  let ic = 1
  repeat 3
    set point = $loadnames[$&il]_$capnames[$&ic]
    alter iload dc = $loads[$&il]
    alter cload $caps[$&ic]

    * operating point
    op
    let outputlevel = v(vout)
    let gatelevel = v(pg)
    echo "vout_{$point}_v = $&outputlevel"
    echo "pg_{$point}_v = $&gatelevel"

    * voltage injection
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 1 1g
    let voltagegain = -v(fb)/v(fbi)
    set voltageplot = $curplot

    * current injection
    * i(vinject) is the part of the 1 A put into fbi that flows on into the divider tap.
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 1 1g
    let returned = i(vinject)
    let currentgain = returned/(1 - returned)

    * true loop gain (Tian)
    let fromvoltage = {$voltageplot}.voltagegain
    let loopgain = (fromvoltage*currentgain - 1)/(fromvoltage + currentgain + 2)
    let gaindb = db(loopgain)
    let phase = 180/pi*cph(loopgain)
    let logf = ln(real(frequency))

    * low-frequency gain
    let k = 0
    while real(frequency[k+1]) lt 10
      let k = k + 1
    end
    let share = (ln(10) - logf[k])/(logf[k+1] - logf[k])
    let lowgain = gaindb[k] + share*(gaindb[k+1] - gaindb[k])
    echo "gain_{$point}_db = $&lowgain"
    * The dominant pole can sit below 1 Hz, so the gain may lag there, but it never leads.
    if phase[0] gt 45
      echo "Error: loop gain at $point leads at 1 Hz, so its feedback is positive"
      let broken = broken + 1
    end

    * unity-gain crossings, worst margin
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
      echo "Error: loop gain at $point never crosses unity between 1 Hz and 1 GHz"
      let broken = broken + 1
    else
      if crossings gt 1
        echo "note: loop gain at $point crosses unity $&crossings times, the worst crossing is reported"
      end
      echo "pm_{$point}_deg = $&margin"
      echo "ugf_{$point}_mhz = $&ugf"
      if margin lt worst
        let worst = margin
      end
      if (il eq 4) and (ic eq 3)
        let reportugf = ugf
      end
    end

    let ic = ic + 1
  end
  let il = il + 1
end

if broken eq 0
  echo "pm_deg = $&worst"
  echo "ugf_mhz = $&reportugf"
end
.endc
.end
