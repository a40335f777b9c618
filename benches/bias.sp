ZINLO bias block bench

.param tramp=1u lpmstart=0
.param tlpm={tramp+40u}

* Trapezoidal steps ring on the unit currents, 14% up and down from one step
* to the next at ss_cold in low-power mode, so a start-up read at 5% never ends.
.option method=gear

* SUPPLY
* The block takes vin through vmeas, so ibias leaves out the loads.
vsup sup 0 pwl(0 0 {tramp} {vdd})
vmeas sup vin 0

* MODE PIN
* lpm rises with the supply when lpmstart is 1, else it steps at tlpm
vlpm lpmdrive 0 pwl(0 0 {tramp} {lpmstart*vdd} {tlpm} {lpmstart*vdd} {tlpm+5n} {vdd})
rlpm lpmdrive lpm 1k

xdut vin 0 lpm nb nc pb pc ffon zinlo_bias

* LOADS
* switch gates of the stages on ffon
cffon ffon 0 1p

* measured nfet sink unit with its cascode, drain held at 0.6 V
xsink nsink nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsinkcascode nsinkdrain nc nsink 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vsinkdrain nsinkdrain 0 0.6

* thirteen more units, the stages' cascodes on nc and more than their sinks on nb
xsinkload nload nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=13 mult=13
xsinkloadcascode nloaddrain nc nload 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=13 mult=13
vsinkload nloaddrain 0 0.6

* measured pfet source unit with its cascode, drain held 0.6 V below the supply
xsource psource pb sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsourcecascode psourcedrain pc psource sup sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
vsourcedrain psourcedrain sup -0.6

* fifteen more units, the fold sources on pb and more than their cascodes on pc
xsourceload pload pb sup sup sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=15 mult=15
xsourceloadcascode ploaddrain pc pload sup sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=15 mult=15
vsourceload ploaddrain sup -0.6

.control
set num_threads=1
save vsinkdrain#branch vsourcedrain#branch vmeas#branch v(sup) v(nsink) v(psource)

* FAST RAMP, FAST MODE, THEN LOW-POWER MODE
tran 10n 81u 0 50n uic
let tr = 1u
let fast_from = tr + 35u
let fast_to = tr + 39u
let lp_from = tr + 75u
let lp_to = tr + 79u
let iu = -vsinkdrain#branch
let iup = vsourcedrain#branch
let ibias = vmeas#branch
let vds = v(nsink)
let vsd = v(sup) - v(psource)

* settled windows, 4 us before each mode's end
meas tran iu_fast avg iu from=$&fast_from to=$&fast_to
meas tran iu_lp avg iu from=$&lp_from to=$&lp_to
meas tran iup_fast avg iup from=$&fast_from to=$&fast_to
meas tran iup_lp avg iup from=$&lp_from to=$&lp_to
meas tran ibias_fast avg ibias from=$&fast_from to=$&fast_to
meas tran ibias_lp avg ibias from=$&lp_from to=$&lp_to

meas tran vds_fast min vds from=$&fast_from to=$&fast_to
meas tran vds_lp min vds from=$&lp_from to=$&lp_to
meas tran vsd_fast min vsd from=$&fast_from to=$&fast_to
meas tran vsd_lp min vsd from=$&lp_from to=$&lp_to
meas tran vds_fast_max max vds from=$&fast_from to=$&fast_to
meas tran vds_lp_max max vds from=$&lp_from to=$&lp_to
meas tran vsd_fast_max max vsd from=$&fast_from to=$&fast_to
meas tran vsd_lp_max max vsd from=$&lp_from to=$&lp_to

* start-up ends when both the nfet and the pfet unit hold within 5%
let settle = abs(iu - iu_fast) / iu_fast
meas tran tsettle_n when settle=0.05 cross=last from=0 to=$&fast_to
let settle_p = abs(iup - iup_fast) / iup_fast
meas tran tsettle_p when settle_p=0.05 cross=last from=0 to=$&fast_to
let tsettle = max(tsettle_n, tsettle_p)

let iu_fast_ua = iu_fast * 1e6
let iu_lp_ua = iu_lp * 1e6
let iup_fast_ua = iup_fast * 1e6
let iup_lp_ua = iup_lp * 1e6
let ratio = iu_fast / iu_lp
let ratio_p = iup_fast / iup_lp

let nsink_vds_min_v = vds_fast
if vds_lp < vds_fast
  let nsink_vds_min_v = vds_lp
end
let psrc_vsd_min_v = vsd_fast
if vsd_lp < vsd_fast
  let psrc_vsd_min_v = vsd_lp
end
let nsink_vds_max_v = vds_fast_max
if vds_lp_max > vds_fast_max
  let nsink_vds_max_v = vds_lp_max
end
let psrc_vsd_max_v = vsd_fast_max
if vsd_lp_max > vsd_fast_max
  let psrc_vsd_max_v = vsd_lp_max
end

let ibias_fast_ua = ibias_fast * 1e6
let ibias_lp_ua = ibias_lp * 1e6
let startup_us = (tsettle - tr) * 1e6
if startup_us < 0
  let startup_us = 0
end

echo "iu_fast_ua = $&iu_fast_ua"
echo "iu_lp_ua = $&iu_lp_ua"
echo "iup_fast_ua = $&iup_fast_ua"
echo "iup_lp_ua = $&iup_lp_ua"
echo "ratio = $&ratio"
echo "ratio_p = $&ratio_p"
echo "nsink_vds_min_v = $&nsink_vds_min_v"
echo "psrc_vsd_min_v = $&psrc_vsd_min_v"
echo "nsink_vds_max_v = $&nsink_vds_max_v"
echo "psrc_vsd_max_v = $&psrc_vsd_max_v"
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "ibias_lp_ua = $&ibias_lp_ua"
echo "startup_us = $&startup_us"
set worst_startup = "$&startup_us"

* START-UP IN LOW-POWER MODE AND ON THE SLOW RAMP
* Each run settles against the current of the first run in its mode, so a
* block that comes up in a wrong state fails its measure.
set final_fast = "$&iu_fast"
set final_lp = "$&iu_lp"
set final_p_fast = "$&iup_fast"
set final_p_lp = "$&iup_lp"
foreach case 1 2 3
  if $case = 1
    set label = lp
    set tr = 1e-6
    set final = $final_lp
    set final_p = $final_p_lp
    alterparam lpmstart=1
  end
  if $case = 2
    set label = slow
    set tr = 100e-6
    set final = $final_fast
    set final_p = $final_p_fast
    alterparam lpmstart=0
  end
  if $case = 3
    set label = slow_lp
    set tr = 100e-6
    set final = $final_lp
    set final_p = $final_p_lp
    alterparam lpmstart=1
  end

  * ends before the lpm step at tlpm
  alterparam tramp=$tr
  reset
  let run_end = $tr + 39e-6
  tran 10n $&run_end 0 100n uic

  let iu = -vsinkdrain#branch
  let settle = abs(iu - $final) / $final
  meas tran tsettle_n when settle=0.05 cross=last
  let iup = vsourcedrain#branch
  let settle_p = abs(iup - $final_p) / $final_p
  meas tran tsettle_p when settle_p=0.05 cross=last
  let tsettle = max(tsettle_n, tsettle_p)
  meas tran vin_settled find v(sup) at=$&tsettle
  let startup = (tsettle - $tr) * 1e6
  if startup < 0
    let startup = 0
  end
  echo "startup_{$label}_us = $&startup"
  echo "vin_up_{$label}_v = $&vin_settled"
  let former = $worst_startup
  if startup gt former
    set worst_startup = "$&startup"
  end
end

* WORST START-UP
echo "startup_worst_us = $worst_startup"
.endc
.end
