* ZINLO50 stage 1: folded cascode with an lvt input pair under thick cascodes
.subckt zinlo50_stage1 vin vss vref fbi n1 fb1 fb2 nm nb nc pb nch pch

* INPUT PAIR
* lvt for tail headroom at a 0.8 V common mode, 20 um2 each for offset
xmin1 pd1 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 pd2 fbi tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PAIR CASCODES
* The fold nodes sit near vin, so thick cascodes hold the pair's drains near
* 0.9 V. Two units carry the 4 uA of each side at the bias leg's density.
xmpc1 fb1 nch pd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc2 fb2 nch pd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL
* 4 units, 8 uA
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLD SOURCES
* six units each, 12 uA, so each cascode branch keeps 8 uA at rest
xmfs1 fb1 pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs2 fb2 pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLD NODE CLAMPS
* While the bias starts, the pair can sink more than the fold sources give, and
* fb1 and fb2 would fall to vss across the thin fold sources. A long diode
* holds them within about 1.2 V of vin and leaks nanoamperes at rest.
xmcl1 fb1 fb1 vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcl2 fb2 fb2 vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLD CASCODES
* thick, because n1 and nm sit near 0.6 V
* gmfb1, non-inverting path from Cm1 at fb1 to n1
xmcout n1 pch fb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gmfb2, inverting through the mirror from Cm2 at fb2
xmcmir nm pch fb2 vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR
* wide-swing cascode mirror, unit density at 12 uA
xmncm nm nc nmb vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnco n1 nc n1b vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbm nmb nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbo n1b nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends zinlo50_stage1
