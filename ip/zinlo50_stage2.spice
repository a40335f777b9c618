* ZINLO50 stage 2: positive-gain stage with gmff1 and the pg boosters
.subckt zinlo50_stage2 vin vss n1 nm pg vout nb nc pb nch pch ffon

* INPUT
* Thin, because M21 copies it, and under a thick cascode that holds its drain
* near 0.9 V, close to M21's drain on vout.
xmi d1c n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmic d1 nch d1c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP MIRROR
* thick, because pg swings 2 V under vin
xmpd d1 d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpo pg d1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMFF1
* current reuse: copies the stage-1 mirror branch, 4 uA at rest
xmff1 pgd nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmff1c pg nch pgd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MODE
xinvn lowpower ffon vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp lowpower ffon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ARMING
* The rise amplifier joins pg about a microsecond after fast mode begins, so
* that neither the start-up ramp nor the bias settling after low-power mode
* reads as an overshoot. A pb copy charges armed, lowpower clears it.
xmarms armc pb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds armc within 1.2 V of vin while pch is still high at start-up
xmarmcl armc armc vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmarmc armed pch armc vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcarm armed vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xmarmr armed lowpower vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmarmn disarmed armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmarmp disarmed armed vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN BOOSTER REPLICA
* 0.5 uA in both modes; seven more sink units join in low-power mode, where nb
* carries 1/8. The thick cascode takes the rail off the thin sinks. The switch
* sits at the drains of the extra units, because at their sources the units'
* channel charge lifted gbs, a node of a few fF under the cascode, to 2.7 V.
xmbs gbs nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbslp gbslp nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswbs gbs lowpower gbslp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbsc gbr nch gbs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbr gbr gbr vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PULL-DOWN BOOSTER SENSE
* Cb holds vout's level on gb for about a microsecond, which carries pg
* through the 100 ns ramp. Thick pfets in triode with their gates on vss tie
* gb to gbr.
xmr1 gbr vss gr1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 gr1 vss gr2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 gr2 vss gr3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 gr3 vss gb vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds gb on gbr in low-power mode
xswgb gb ffon gbr vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb gb vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* Four units, not four of 6.5 um: every 0.1 uA that this sense device idles
* is 1.6 uA on pg and about 10 uA in M21.
xmpb db gb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIP DETECTOR
* Common gate on nch, its source coupled to vout. A dip pulls the source down
* and the extra current discharges dipout, a small node whose load is a long
* pfet diode in strong inversion, so dipout moves two to three times as far
* as the dip within a few ns. The source current keeps its 1 uA in both modes.
xcdip dipsrc vout sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmdip dipout nch dipsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdipsink dipsrc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdipsinklp dipsinklp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=7 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswdipsink dipsrc lowpower dipsinklp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdipload dipout dipout vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DIP SENSE
* dipout's swing reaches gdip through a capacitor, and a small sense device
* copies it into db, so the gain comes ahead of the sense device's exponential. It idles at
* 0.05 uA on gbr, because a lower idle or a wider device costs the dip more
* than it saves.
xcdipout gdip dipout sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* One l=12 device: at l=20 its channel charge on gdip cost 5 mV of dip, and a
* chain of two leaves an inner node.
xmdipchain gbr vss gdip vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswgdip gdip ffon gbr vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpbdip db gdip vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd db db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN BOOSTER OUTPUT
* 16x copy, 14 of the 16 leave in low-power mode. The copies are thin, whose
* low threshold lets db charge within a few ns, under one thick cascode onto
* pg; the thick copies they replace cost 18 mV of undershoot at ss_hot.
xmboost bc db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmboostf bc db sboost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=14 mult=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbc pg nch bc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswboost sboost ffon vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP BOOSTER REPLICA
* mirror image of the pull-down booster, for the falling load edge
xmus gus pb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmuslp guslp pb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswus gus ffon guslp vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmusc gur pch gus vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur gur gur vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP BOOSTER SENSE
* thick nfets in triode on nch, about the gate drive of the 1.2 V chain
* Cu is 2 x 2 um, which leaves this booster little to do. At 4 to 15 um its
* own loop through the pass device relaxed at ss_cold with no load (pg
* thrown 0.5 to 1 V up each time the pass device came on, vout 50 to 110 mV
* peak to peak), and the function row failed there.
xmq1 gur nch gq1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq2 gq1 nch gq2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq3 gq2 nch gq3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq4 gq3 nch gq4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq5 gq4 nch gu vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswgu gu lowpower gur vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcu gu vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* a tenth of the replica, under a cascode that matches its drain to gur: the
* bare copy idled at 7 uA at ss_cold against 1 uA at tt
xmnu nuc gu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnuc du nch nuc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpud du du vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULL-UP BOOSTER OUTPUT
* 16x copy onto pg; 15 of the 16 leave in low-power mode
xmpu pg du vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpuf pg du supf vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswpu supf lowpower vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RISE AMPLIFIER
* A common source on vout's level, coupled through a capacitor and tied to its
* replica for microseconds, so it follows the whole falling ramp rather than
* its slope. The load is a long pfet diode, for a gain of about five into
* riseout. 0.7 uA in fast mode, an eighth in low-power mode, where it is
* held on its replica.
xcrise risein vout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmrefs riserefc pb vin vin sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrefcl riserefc riserefc vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrefc riseref pch riserefc vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref riseref riseref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* One device, not a chain: the inner nodes of a chain of long devices took
* the channel charge at start-up and reached 5.4 V to bulk at ff_cold.
xmrisechain riseref vin risein vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswrise risein disarmed riseref vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrise riseout risein vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmriseload riseout riseout vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PG PULL-UP
* riseout reaches gpull through a capacitor, and a wide pfet pulls pg up. It idles
* at about 0.4 uA on its own replica: its small-signal gain joins the local
* loop of the pass device and Cmp, which crosses near 20 MHz at the output
* break, and at the 2 uA of a copy of gbr it took 6 degrees there.
xmpullrs gpullrs nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpullrc gpullref nch gpullrs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpullr gpullref gpullref vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpull gpull riseout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmpullchain gpullref vss gpull vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswgpull gpull armed gpullref vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpull pullup gpull vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* A transmission gate, since pg spans 0.8 to 3 V, takes the pull-up off pg
* until armed. Held on its replica in low-power mode, it pulled more than
* the low-power pull-downs and held pg at vin while the output started.
xswpullp pg disarmed pullup vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswpulln pg armed pullup vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends zinlo50_stage2
