ZINLO50 bias block bench

.param tramp=1u lpmstart=0 stepmode=0
.param vstart={vdd+stepmode*(3.0-vdd)} vend={vdd+stepmode*(3.6-vdd)}
.param vlow=0.2 vhigh=1.6
.param tlp={tramp+40u} tfast={tramp+80u}
.param tstep={tramp+40u}

* Trapezoidal steps ring on the unit currents in low-power mode, so a
* start-up read at 5% never ends.
.option method=gear

* SUPPLY
* The block takes vin through vmeas, so ibias leaves out the loads. The step
* runs (stepmode 1) ramp to 3.0 V, step to 3.6 V in 1 us and back 20 us later.
vsup sup 0 pwl(0 0 {tramp} {vstart} {tstep} {vstart} {tstep+1u} {vend} {tstep+20u} {vend} {tstep+21u} {vstart})
vmeas sup vin 0
vground vss 0 0

* MODE PIN
* lpm sits at the 1.8 V logic's worst levels, 0.2 V low and 1.6 V high. It is
* high from the start when lpmstart is 1, else it pulses high from tlp to tfast.
vlpm lpmdrive 0 pwl(0 {vlow+lpmstart*(vhigh-vlow)} {tlp} {vlow+lpmstart*(vhigh-vlow)} {tlp+5n} {vhigh} {tfast} {vhigh} {tfast+5n} {vlow+lpmstart*(vhigh-vlow)})
rlpm lpmdrive lpm 1k

xdut vin vss lpm nb nc pb nch pch ffon zinlo50_bias

* LOADS
* switch gates of the stages on ffon
cffon ffon 0 1p

* measured nfet sink unit with its thin cascode, drain held at 0.6 V
xsink nsink nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkcascode nsinkdrain nc nsink 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsinkdrain nsinkdrain 0 0.6

* thirteen more units, the stages' cascodes on nc and more than their sinks on nb
xsinkload nload nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=13 mult=13
xsinkloadcascode nloaddrain nc nload 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=13 mult=13
vsinkload nloaddrain 0 0.6

* measured pfet source unit under a thick cascode on pch, drain held 1.5 V
* below the supply
xsource psource pb sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsourcecascode psourcedrain pch psource sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vsourcedrain psourcedrain sup -1.5

* fifteen more units, the fold sources on pb and more than their cascodes on pch
xsourceload pload pb sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=15 mult=15
xsourceloadcascode ploaddrain pch pload sup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=15 mult=15
vsourceload ploaddrain sup -1.5

* measured thick nfet cascode unit on nch over a sink unit, drain on the supply
xnchunit sup nch nchsource 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnchsink nchsource nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* fifteen more thick nfet cascode units on nch, over sinks on nb
xnchload sup nch nchloadsource 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=15 mult=15
xnchloadsink nchloadsource nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=15 mult=15

.control
set num_threads=1
define mx(x,y) ((x)+(y)+abs((x)-(y)))/2
define mn(x,y) ((x)+(y)-abs((x)-(y)))/2

set inner = ( pcore ncore degen start_series startup nb_switched nb_tail nb_clamp pb_copies pb_switched pb_tail pb_clamp nc_low nc_source nch_low nch_shift nch_source pch_low pch_source lpm_sense lowpower lowpower_slow slowlp_source fastmode_slow slowfast_source )
set saves = ( vmeas#branch vsinkdrain#branch vsourcedrain#branch v(sup) v(vin) v(vss) v(lpm) v(nb) v(nc) v(pb) v(nch) v(pch) v(ffon) v(nsink) v(psource) v(nchsource) )
foreach node $inner
  set saves = ( $saves v(xdut.$node) )
end

* DEVICES FOR THE STRESS READ
* name, drain, gate, source and bulk of every transistor in the block
set thin = ( nb_cascode nb_sink nb_clamp1 nb_clamp2 pb_source pb_clamp1 pb_clamp2 nc_replica nc_replicalp nch_shift )
set thin_d = ( nb xdut.nb_tail nb xdut.nb_clamp xdut.pb_tail xdut.pb_clamp pb nc xdut.nc_low xdut.nch_shift )
set thin_g = ( nc nb nb xdut.nb_clamp pb xdut.pb_clamp pb nc nc xdut.nch_shift )
set thin_s = ( xdut.nb_tail vss xdut.nb_clamp xdut.nb_tail vin xdut.pb_tail xdut.pb_clamp xdut.nc_source xdut.nc_source xdut.nch_source )
set thin_b = ( vss vss vss vss vin vin vin vss vss vss )
set thick = ( core_pdiode core_pmirror core_ndiode core_nratio start_pullup1 start_pullup2 start_clamp start_kick start_pulldown nb_copy nb_copylp nb_switchlp pb_copycascode pb_copy pb_copylp pb_switchlp pb_cascode nc_copy nc_switchlp nch_copy nch_replica nch_replicalp nch_switchlp pch_copy pch_replica pch_replicalp pch_switchlp lpm_pullup lpm_read lpm_reset inv1_n inv1_p inv2_n inv2_p slowlp_n slowlp_p slowlp_source slowfast_p slowfast_n slowfast_source )
set thick_d = ( xdut.pcore xdut.ncore xdut.ncore xdut.pcore xdut.start_series xdut.startup xdut.startup xdut.pcore xdut.startup nb nb xdut.nb_switched pb xdut.pb_copies xdut.pb_copies xdut.pb_switched pb nc nc nch nch xdut.nch_low xdut.nch_low pch pch xdut.pch_low pch xdut.lpm_sense xdut.lpm_sense xdut.lpm_sense xdut.lowpower xdut.lowpower ffon ffon xdut.lowpower_slow xdut.lowpower_slow xdut.slowlp_source xdut.fastmode_slow xdut.fastmode_slow xdut.slowfast_source )
set thick_g = ( xdut.pcore xdut.pcore xdut.ncore xdut.ncore nch nch xdut.startup xdut.startup xdut.ncore xdut.pcore xdut.pcore xdut.lowpower_slow nch xdut.ncore xdut.ncore xdut.fastmode_slow pch xdut.pcore xdut.lowpower_slow xdut.pcore nch nch xdut.fastmode_slow xdut.ncore pch pch xdut.fastmode_slow xdut.pcore lpm xdut.startup xdut.lpm_sense xdut.lpm_sense xdut.lowpower xdut.lowpower ffon ffon xdut.pcore xdut.lowpower xdut.lowpower xdut.ncore )
set thick_s = ( vin vin vss xdut.degen vin xdut.start_series vss vss vss vin xdut.nb_switched vin xdut.pb_copies vss xdut.pb_switched vss xdut.pb_tail vin xdut.nc_low vin xdut.nch_shift xdut.nch_shift nch vss xdut.pch_source xdut.pch_source xdut.pch_low vin vss vss vss vin vss vin vss xdut.slowlp_source vin vin xdut.slowfast_source vss )
set thick_b = ( vin vin vss vss vin vin vss vss vss vin vin vin vss vss vss vss vin vin vss vin vss vss vin vss vin vin vin vin vss vss vss vin vss vin vss vin vin vin vss vss )

setplot new
set stressplot = $curplot
let thin_worst = vector(10) * 0
let thick_worst = vector(40) * 0
let nb_peak = 0
let nc_peak = 0
let pb_drop_peak = 0

* RAMP, FAST MODE, LOW-POWER MODE, FAST MODE AGAIN
* The first run settles every figure, the others read start-up and stress.
set worst_startup = 0
set final_fast = 0
set final_lp = 0
set final_p_fast = 0
set final_p_lp = 0
foreach case 1 2 3 4 5 6
  if $case = 1
    set label = fast
    set tr = 1e-6
    set lpmstart = 0
    set stepmode = 0
  end
  if $case = 2
    set label = lp
    set lpmstart = 1
  end
  if $case = 3
    set label = slow
    set tr = 100e-6
    set lpmstart = 0
  end
  if $case = 4
    set label = slow_lp
    set lpmstart = 1
  end
  if $case = 5
    set label = step
    set tr = 1e-6
    set lpmstart = 0
    set stepmode = 1
  end
  if $case = 6
    set label = step_lp
    set lpmstart = 1
  end
  alterparam tramp=$tr
  alterparam lpmstart=$lpmstart
  alterparam stepmode=$stepmode
  reset
  save $saves
  save @m.xdut.xcore_pdiode.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xnb_sink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpb_source.msky130_fd_pr__pfet_01v8[id] @m.xdut.xnc_copy.msky130_fd_pr__pfet_g5v0d10v5[id]
  save @m.xdut.xnch_copy.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xpch_copy.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xstart_pullup2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xlpm_pullup.msky130_fd_pr__pfet_g5v0d10v5[id]
  if $case = 1
    tran 10n 101u 0 50n uic
  else
    let run_end = $tr + 39e-6
    if $case > 4
      let run_end = $tr + 81e-6
    end
    tran 10n $&run_end 0 100n uic
  end
  set run = $curplot

  let vddrun = v(sup)[length(v(sup)) - 1]
  let iu = -vsinkdrain#branch
  let iup = vsourcedrain#branch
  if $case = 1
    let tr = 1u
    let fast_from = tr + 35u
    let fast_to = tr + 39u
    let lp_from = tr + 75u
    let lp_to = tr + 79u
    let back_from = tr + 95u
    let back_to = tr + 99u
    let tlp = tr + 40u
    let tfast = tr + 80u

    * settled windows, 1 us before each mode's end
    meas tran iu_fast avg iu from=$&fast_from to=$&fast_to
    meas tran iu_lp avg iu from=$&lp_from to=$&lp_to
    meas tran iu_back avg iu from=$&back_from to=$&back_to
    meas tran iup_fast avg iup from=$&fast_from to=$&fast_to
    meas tran iup_lp avg iup from=$&lp_from to=$&lp_to
    meas tran ibias_fast avg vmeas#branch from=$&fast_from to=$&fast_to
    meas tran ibias_lp avg vmeas#branch from=$&lp_from to=$&lp_to

    * leg currents in both modes
    set legs = ( core nb pb nc nch pch startup lpmpullup )
    foreach n 1 2 3 4 5 6 7 8
      set leg = $legs[$n]
      if $n = 1
        let ileg = abs(@m.xdut.xcore_pdiode.msky130_fd_pr__pfet_g5v0d10v5[id])
      end
      if $n = 2
        let ileg = abs(@m.xdut.xnb_sink.msky130_fd_pr__nfet_01v8[id])
      end
      if $n = 3
        let ileg = abs(@m.xdut.xpb_source.msky130_fd_pr__pfet_01v8[id])
      end
      if $n = 4
        let ileg = abs(@m.xdut.xnc_copy.msky130_fd_pr__pfet_g5v0d10v5[id])
      end
      if $n = 5
        let ileg = abs(@m.xdut.xnch_copy.msky130_fd_pr__pfet_g5v0d10v5[id])
      end
      if $n = 6
        let ileg = abs(@m.xdut.xpch_copy.msky130_fd_pr__nfet_g5v0d10v5[id])
      end
      if $n = 7
        let ileg = abs(@m.xdut.xstart_pullup2.msky130_fd_pr__pfet_g5v0d10v5[id])
      end
      if $n = 8
        let ileg = abs(@m.xdut.xlpm_pullup.msky130_fd_pr__pfet_g5v0d10v5[id])
      end
      meas tran il_fast avg ileg from=$&fast_from to=$&fast_to
      meas tran il_lp avg ileg from=$&lp_from to=$&lp_to
      let il_fast_ua = il_fast * 1e6
      let il_lp_ua = il_lp * 1e6
      echo "i_{$leg}_fast_ua = $&il_fast_ua"
      echo "i_{$leg}_lp_ua = $&il_lp_ua"
    end

    * bias levels and the source levels of the stages' units
    let vin_pb = v(sup) - v(pb)
    let vin_pch = v(sup) - v(pch)
    let sink_vds = v(nsink)
    let source_vsd = v(sup) - v(psource)
    let nch_source = v(nchsource)
    set levels = ( nb nc vin_pb nch vin_pch sink_vds source_vsd nch_source )
    foreach n 1 2 3 4 5 6 7 8
      set level = $levels[$n]
      if $n = 1
        let lv = v(nb)
      end
      if $n = 2
        let lv = v(nc)
      end
      if $n = 3
        let lv = vin_pb
      end
      if $n = 4
        let lv = v(nch)
      end
      if $n = 5
        let lv = vin_pch
      end
      if $n = 6
        let lv = sink_vds
      end
      if $n = 7
        let lv = source_vsd
      end
      if $n = 8
        let lv = nch_source
      end
      meas tran lv_fast avg lv from=$&fast_from to=$&fast_to
      meas tran lv_lp avg lv from=$&lp_from to=$&lp_to
      echo "{$level}_fast_v = $&lv_fast"
      echo "{$level}_lp_v = $&lv_lp"
    end

    * lpm read at 0.2 V and 1.6 V
    meas tran ffon_fast avg v(ffon) from=$&fast_from to=$&fast_to
    meas tran ffon_lp avg v(ffon) from=$&lp_from to=$&lp_to
    let read_fast = ffon_fast gt 0.9 * vddrun
    let read_lp = ffon_lp lt 0.1 * vddrun
    echo "ffon_fast_v = $&ffon_fast"
    echo "ffon_lp_v = $&ffon_lp"
    echo "lpm_read_fast = $&read_fast"
    echo "lpm_read_lp = $&read_lp"

    * MODE CHANGES
    * ffon's edges from the lpm edges, the slow fall of the units into
    * low-power mode, and their return within 5% of fast mode
    let half = vddrun / 2
    meas tran tffon_fall when v(ffon)=$&half fall=1 from=$&tlp
    meas tran tffon_rise when v(ffon)=$&half rise=1 from=$&tfast
    let ffon_fall_ns = (tffon_fall - tlp) * 1e9
    let ffon_rise_ns = (tffon_rise - tfast) * 1e9
    let drop = (iu_fast - iu) / (iu_fast - iu_lp)
    meas tran tlp_start when drop=0.1 rise=1 from=$&tlp
    meas tran tlp_end when drop=0.9 rise=1 from=$&tlp
    let settle_lp = abs(iu - iu_lp) / iu_lp
    meas tran tlp_settle when settle_lp=0.05 cross=last from=$&tlp to=$&lp_to
    let settle_back = abs(iu - iu_back) / iu_back
    meas tran tback when settle_back=0.05 cross=last from=$&tfast to=$&back_to
    let lp_start_us = (tlp_start - tlp) * 1e6
    let lp_end_us = (tlp_end - tlp) * 1e6
    let lp_settle_us = (tlp_settle - tlp) * 1e6
    let back_ns = (tback - tfast) * 1e9
    let dropp = (iup_fast - iup) / (iup_fast - iup_lp)
    meas tran tlpp_start when dropp=0.1 rise=1 from=$&tlp
    meas tran tlpp_end when dropp=0.9 rise=1 from=$&tlp
    let lpp_start_us = (tlpp_start - tlp) * 1e6
    let lpp_end_us = (tlpp_end - tlp) * 1e6
    echo "ffon_fall_ns = $&ffon_fall_ns"
    echo "ffon_rise_ns = $&ffon_rise_ns"
    echo "lp_n_10pct_us = $&lp_start_us"
    echo "lp_n_90pct_us = $&lp_end_us"
    echo "lp_p_10pct_us = $&lpp_start_us"
    echo "lp_p_90pct_us = $&lpp_end_us"
    echo "lp_settle_us = $&lp_settle_us"
    echo "fast_return_ns = $&back_ns"

    let iu_fast_ua = iu_fast * 1e6
    let iu_lp_ua = iu_lp * 1e6
    let iup_fast_ua = iup_fast * 1e6
    let iup_lp_ua = iup_lp * 1e6
    let ratio = iu_fast / iu_lp
    let ratio_p = iup_fast / iup_lp
    let ibias_fast_ua = ibias_fast * 1e6
    let ibias_lp_ua = ibias_lp * 1e6
    echo "iu_fast_ua = $&iu_fast_ua"
    echo "iu_lp_ua = $&iu_lp_ua"
    echo "iup_fast_ua = $&iup_fast_ua"
    echo "iup_lp_ua = $&iup_lp_ua"
    echo "ratio = $&ratio"
    echo "ratio_p = $&ratio_p"
    echo "ibias_fast_ua = $&ibias_fast_ua"
    echo "ibias_lp_ua = $&ibias_lp_ua"
    set final_fast = "$&iu_fast"
    set final_lp = "$&iu_lp"
    set final_p_fast = "$&iup_fast"
    set final_p_lp = "$&iup_lp"
  end

  * START-UP
  * Each run settles against the first run's current in its mode, so a block
  * that comes up in a wrong state fails its measure.
  if $case < 5
    if $lpmstart = 1
      set final = $final_lp
      set final_p = $final_p_lp
    else
      set final = $final_fast
      set final_p = $final_p_fast
    end
    let settle = abs(iu - $final) / $final
    let settle_p = abs(iup - $final_p) / $final_p
    if $case = 1
      meas tran tsettle_n when settle=0.05 cross=last to=$&fast_to
      meas tran tsettle_p when settle_p=0.05 cross=last to=$&fast_to
    else
      meas tran tsettle_n when settle=0.05 cross=last
      meas tran tsettle_p when settle_p=0.05 cross=last
    end
    let tsettle = max(tsettle_n, tsettle_p)
    let startup = (tsettle - $tr) * 1e6
    if startup < 0
      let startup = 0
    end
    echo "startup_{$label}_us = $&startup"
    let former = $worst_startup
    if startup gt former
      set worst_startup = "$&startup"
    end
  end

  * STRESS
  * largest voltage across any two terminals of each device in this run
  let stress_thin = vector(10) * 0
  let k = 0
  foreach device $thin
    set kk = "$&k"
    let k = k + 1
    set kn = "$&k"
    set nd = $thin_d[$kn]
    set ng = $thin_g[$kn]
    set ns = $thin_s[$kn]
    set nbk = $thin_b[$kn]
    let stress_thin[$kk] = vecmax(mx(mx(v($nd), v($ng)), mx(v($ns), v($nbk))) - mn(mn(v($nd), v($ng)), mn(v($ns), v($nbk))))
  end
  let stress_thick = vector(40) * 0
  let k = 0
  foreach device $thick
    set kk = "$&k"
    let k = k + 1
    set kn = "$&k"
    set nd = $thick_d[$kn]
    set ng = $thick_g[$kn]
    set ns = $thick_s[$kn]
    set nbk = $thick_b[$kn]
    let stress_thick[$kk] = vecmax(mx(mx(v($nd), v($ng)), mx(v($ns), v($nbk))) - mn(mn(v($nd), v($ng)), mn(v($ns), v($nbk))))
  end
  let nb_run = vecmax(v(nb))
  let nc_run = vecmax(v(nc))
  let pb_run = vecmax(v(sup) - v(pb))
  setplot $stressplot
  let thin_worst = mx(thin_worst, {$run}.stress_thin)
  let thick_worst = mx(thick_worst, {$run}.stress_thick)
  let nb_peak = mx(nb_peak, {$run}.nb_run)
  let nc_peak = mx(nc_peak, {$run}.nc_run)
  let pb_drop_peak = mx(pb_drop_peak, {$run}.pb_run)
  setplot $run
end

* WORST START-UP
echo "startup_worst_us = $worst_startup"

* STRESS OVER ALL RUNS
* the ramps to vdd in both modes, and 3.0 to 3.6 V and back in 1 us
setplot $stressplot
let k = 0
foreach device $thin
  set kk = "$&k"
  let k = k + 1
  let sv = thin_worst[$kk]
  echo "stress_thin_{$device}_v = $&sv"
end
let k = 0
foreach device $thick
  set kk = "$&k"
  let k = k + 1
  let sv = thick_worst[$kk]
  echo "stress_thick_{$device}_v = $&sv"
end
let thin_max = vecmax(thin_worst)
let thick_max = vecmax(thick_worst)
echo "stress_thin_max_v = $&thin_max"
echo "stress_thick_max_v = $&thick_max"
echo "nb_peak_v = $&nb_peak"
echo "nc_peak_v = $&nc_peak"
echo "vin_pb_peak_v = $&pb_drop_peak"
.endc
.end
