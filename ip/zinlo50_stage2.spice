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
* thick pfets in triode with their gates on vss hold the coupling for
* microseconds
xmr1 gbr vss gr1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 gr1 vss gr2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 gr2 vss gr3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 gr3 vss gb vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds gb on gbr in low-power mode
xswgb gb ffon gbr vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb gb vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* l=1, because at l=0.5 the copy ran twice its share with 2.5 V across it
xmpb db gb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 m=4 mult=4 ad=1.89 as=1.89 pd=13.58 ps=13.58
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

.ends zinlo50_stage2
