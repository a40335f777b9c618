* ZINLO50 pass device and gmff2
.subckt zinlo50_pass vin vss pg n1 vout ffon

* PASS DEVICE
* Sized where the headroom row puts it, saturated with 1.5 V across it at
* ss_hot: 44 to 60 uA/um, so 1000 um carries 50 mA with pg 0.3 to 0.6 V
* above its floor.
xmpass vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=100 mult=100 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GMFF2 (M21)
* always-on part, 16 copies of the stage-2 input device's unit; eighteen
* bled 6 uA more, and sixteen keep pm_fast above 49 degrees
xm21a vout n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast-mode part, enabled by ffon, which swings to vin
xm21b vout n1 s21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw21 s21 ffon vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOAD
* estimated until the variant is drawn
cw_pg pg vss 200f
cw_n1 n1 vss 30f

.ends zinlo50_pass
