* ZINLO stage 2: positive-gain stage with gmff1 and the pg booster
.subckt zinlo_stage2 vin vss n1 nm pg vout nb nc pb pc

* INPUT
* sets n1, which M21 copies
xmi d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-UP MIRROR
xmpd d1 d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* no cascode, so pg reaches within 0.3 V of vin at no load
xmpo pg d1 vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GMFF1
* current reuse: copies the stage-1 mirror branch, 4 uA at rest
xmff1 pgd nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmff1c pg nc pgd vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PG BOOSTER
* replica bias, 0.5 uA
xmbs gbr nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbr gbr gbr vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* triode nfet chain of a few megohms, so the coupling holds for microseconds
xmr1 gbr vin gr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2 gr1 vin gr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr3 gr2 vin gr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 gr3 vin gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vout coupling onto the weak-inversion sense device, 0.375 uA idle
xcb gb vout sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmpb db gb vin vin sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
xmnd db db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8x copy onto pg, 3 uA idle, off the Cm2 branch
xmboost pg db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
.ends zinlo_stage2
