* ZINLO stage 2: positive-gain stage with gmff1 and the pg boosters
.subckt zinlo_stage2 vin vss n1 nm pg vout nb nc pb pc ffon

* INPUT
* sets n1, which M21 copies. l=0.5 and three units keep both in weak inversion,
* where gmff2 is largest for its bleed, which the light-load margin needs.
* M21 is made of the same w=4 unit, since the kit's models bin by width and a
* wider M21 would copy the current at another ratio.
xmi d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP MIRROR
xmpd d1 d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* no cascode, so pg reaches within 0.3 V of vin at no load
xmpo pg d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMFF1
* current reuse: copies the stage-1 mirror branch, 4 uA at rest
xmff1 pgd nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmff1c pg nc pgd vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODE
xinvn lowpower ffon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp lowpower ffon vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULL-DOWN BOOSTER REPLICA
* 0.5 uA in both modes. Seven more sink units join in low-power mode, where nb
* carries 1/8, so gbr and the booster stay put across a mode change and the
* booster is ready the moment low-power mode ends.
xmbs gbr nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbslp gbr nb sbslp vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswbs sbslp lowpower vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbr gbr gbr vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PULL-DOWN BOOSTER SENSE
* The triode chain holds the coupling for microseconds. It is lvt because its
* sources sit near 0.85 V, where body effect leaves a standard nfet in weak
* inversion at ss_hot and gb tens of millivolts off gbr.
xmr1 gbr vin gr1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 gr1 vin gr2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 gr2 vin gr3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 gr3 vin gb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds gb on gbr in low-power mode
xswgb gb lowpower gbr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb gb vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* weak inversion at 0.325 uA idle, which the short mirror below copies
* about 10% high; every uA of booster idle costs about ten in M21 and stage 2
xmpb db gb vin vin sky130_fd_pr__pfet_01v8 w=6.5 l=0.5 ad=1.89 as=1.89 pd=13.58 ps=13.58
xmnd db db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULL-DOWN BOOSTER OUTPUT
* 16x copy onto pg, 6 uA idle, off the Cm2 branch; 14 of the 16 leave in
* low-power mode
* The mirror is short so that db, which idles at a third of a uA, charges
* within a few ns. At l=0.5 it lagged the load edge by about 12 ns and cost
* 29 mV of undershoot at ss_hot. At l=0.15 the copies' drain conductance
* cost 3 degrees at the output break at ff_hot.
xmboost pg db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmboostf pg db sboost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 m=14 mult=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswboost sboost ffon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP BOOSTER REPLICA
* mirror image of the pull-down booster, for the falling load edge
xmus gur pb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmuslp gur pb suslp vin sky130_fd_pr__pfet_01v8 w=0.5 l=2 m=7 mult=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswus suslp ffon vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur gur gur vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP BOOSTER SENSE
* six chain devices, because their gate drive is twice that of the pull-down chain
xmq1 gur vin gq1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq2 gq1 vin gq2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq3 gq2 vin gq3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq4 gq3 vin gq4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq5 gq4 vin gq5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmq6 gq5 vin gu vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswgu gu lowpower gur vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcu gu vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* A quarter of the pull-down booster's idle, because the stage-2 current, and
* with it M21's bleed, is what the pull-down idle leaves over.
xmnu du gu vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08
xmpud du du vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULL-UP BOOSTER OUTPUT
* 16x copy onto pg; 15 of the 16 leave in low-power mode
xmpu pg du vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpuf pg du supf vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswpu supf lowpower vin vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends zinlo_stage2
