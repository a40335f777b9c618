* KLU solves these decks about 15% faster than the default solver, with the
* same figures to the last printed digit (loop_lp at ss_cold, 1.95 V).
.option klu

* The operating points here fail direct Newton iteration and are found by gmin stepping, which
* starts afresh, so the direct attempt is skipped. It cost about a quarter of each operating point,
* and each ac analysis solves its own.
.option noopiter

* SUPPLY AND REFERENCE
vsupply vin 0 {vdd}
vreference reference 0 0.8
rreference reference vref 1k
creference vref 0 10p

* MODE PIN
vmode mode 0 {lowpower*logic}
rmode mode lpm 1k

* LOOP BREAKS
* Every injection is zero at DC, which keeps the loop closed for the operating point.
* The stage-1 gate stays on the divider tap, where an inductor break would hide its pole.
vinject_fb fbi fb dc 0 ac 0
iinject_fb 0 fbi dc 0 ac 0
* The output break cuts every loop that returns to the core through vout, by Cm1a, Cm1b,
* Cmp, the boosters' coupling capacitors or the divider. Cmp sits in the core for this.
vinject_out vsense vout dc 0 ac 0
iinject_out 0 vsense dc 0 ac 0

* LOAD
iload vout 0 dc 0
cload vout 0 0

.save v(vout) v(pg) v(fb) v(fbi) v(vsense) i(vinject_fb) i(vinject_out)

.control
set forwardnodes = ( fbi vsense )
set returnnodes = ( fb vout )
let worst = 1e9
let reportugf = 0
let broken = 0
let il = 1
let ic = 1
let ib = 1

repeat $#loads
  * operating point
  * It is taken once for each load, because no capacitance moves it, and kept as text,
  * because the ac analyses leave its plot behind.
  alter iload dc = $loads[$&il]
  op
  let outputlevel = v(vout)
  let gatelevel = v(pg)
  set outputtext = "$&outputlevel"
  set gatetext = "$&gatelevel"

  let ic = 1
  repeat $#caps
    set point = $loadnames[$&il]_$capnames[$&ic]
    alter cload $caps[$&ic]
    echo "vout_{$point}_v = $outputtext"
    echo "pg_{$point}_v = $gatetext"

    let ib = 1
    foreach breakname fb out
      set forwardnode = $forwardnodes[$&ib]
      set returnnode = $returnnodes[$&ib]
      set label = {$breakname}_$point

      * voltage injection
      alter @vinject_fb[acmag] = 0
      alter @iinject_fb[acmag] = 0
      alter @vinject_out[acmag] = 0
      alter @iinject_out[acmag] = 0
      alter @vinject_{$breakname}[acmag] = 1
      * The sweep runs to 10 GHz, because with no load capacitance the local loop of Cmp
      * and the pass device crosses near 1 GHz at the output break.
      ac dec 40 1 10g
      let voltagegain = -v($returnnode)/v($forwardnode)
      set voltageplot = $curplot

      * current injection
      * The current through the voltage source is the part of the 1 A put into the forward node
      * that flows on into the return node.
      alter @vinject_{$breakname}[acmag] = 0
      alter @iinject_{$breakname}[acmag] = 1
      ac dec 40 1 10g
      let returned = i(vinject_{$breakname})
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
      echo "gain_{$label}_db = $&lowgain"
      * The dominant pole can sit below 1 Hz, so the gain may lag there, but it never leads.
      if phase[0] gt 45
        echo "Error: loop gain at $label leads at 1 Hz, so its feedback is positive"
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

      * An unreadable break voids pm_deg rather than leaving the point out.
      if crossings eq 0
        echo "Error: loop gain at $label never crosses unity between 1 Hz and 10 GHz"
        let broken = broken + 1
      else
        if crossings gt 1
          echo "note: loop gain at $label crosses unity $&crossings times, the worst crossing is reported"
        end
        echo "pm_{$label}_deg = $&margin"
        echo "ugf_{$label}_mhz = $&ugf"
        if margin lt worst
          let worst = margin
        end
        * ugf_mhz is the tap break at the last load and the last capacitance
        if (ib eq 1) and (il eq $#loads) and (ic eq $#caps)
          let reportugf = ugf
        end
      end

      let ib = ib + 1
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
