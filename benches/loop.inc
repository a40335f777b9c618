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
* cload stays at zero in every sweep. Each capacitance is folded in afterwards from a test
* current, which is the ac magnitude of iload.
iload vout 0 dc 0 ac 0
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

  * test current
  * Every ac analysis solves its own operating point, which is most of its cost, and the
  * capacitance does not move it. So each load takes five sweeps, this one and the two
  * injections at each break, and the capacitances are folded in from them.
  alter @iload[acmag] = 1
  * The sweep runs to 10 GHz, because with no load capacitance the local loop of Cmp
  * and the pass device crosses near 1 GHz at the output break.
  ac dec 40 1 10g
  set probeplot = $curplot
  let output = v(vout)
  let forward_fb = v(fbi)
  let backward_fb = v(fb)
  let returned_fb = i(vinject_fb)
  let forward_out = v(vsense)
  let backward_out = v(vout)
  let returned_out = i(vinject_out)
  alter @iload[acmag] = 0

  set voltageplots = ( )
  set currentplots = ( )
  let ib = 1
  foreach breakname fb out
    set forwardnode = $forwardnodes[$&ib]
    set returnnode = $returnnodes[$&ib]

    * voltage injection
    alter @vinject_{$breakname}[acmag] = 1
    ac dec 40 1 10g
    set voltageplots = ( $voltageplots $curplot )
    let output = v(vout)
    let forward = v($forwardnode)
    let backward = v($returnnode)

    * current injection
    * The current through the voltage source is the part of the 1 A put into the forward node
    * that flows on into the return node.
    alter @vinject_{$breakname}[acmag] = 0
    alter @iinject_{$breakname}[acmag] = 1
    ac dec 40 1 10g
    set currentplots = ( $currentplots $curplot )
    let output = v(vout)
    let returned = i(vinject_{$breakname})
    alter @iinject_{$breakname}[acmag] = 0

    let ib = ib + 1
  end

  let ic = 1
  repeat $#caps
    set point = $loadnames[$&il]_$capnames[$&ic]
    echo "vout_{$point}_v = $outputtext"
    echo "pg_{$point}_v = $gatetext"

    * load capacitance
    * With y the admittance of cload and z the test sweep's own response at vout, a sweep's
    * response x moves by x_test*y*x(vout)/(1 - y*z), where x_test is the test sweep's response
    * at the same node. At zero capacitance the share is exactly zero.
    let admittance = j(2*pi*real(frequency))*$caps[$&ic]
    let denominator = 1 - admittance*{$probeplot}.output

    let ib = 1
    foreach breakname fb out
      set label = {$breakname}_$point
      set voltageplot = $voltageplots[$&ib]
      set currentplot = $currentplots[$&ib]

      * voltage injection
      let loadshare = admittance*{$voltageplot}.output/denominator
      let forwardloaded = {$voltageplot}.forward + loadshare*{$probeplot}.forward_{$breakname}
      let backwardloaded = {$voltageplot}.backward + loadshare*{$probeplot}.backward_{$breakname}
      let fromvoltage = -backwardloaded/forwardloaded

      * current injection
      let loadshare = admittance*{$currentplot}.output/denominator
      let returnedloaded = {$currentplot}.returned + loadshare*{$probeplot}.returned_{$breakname}
      let currentgain = returnedloaded/(1 - returnedloaded)

      * true loop gain (Tian)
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
