* ZINLO pass device and gmff2
.subckt zinlo_pass vin vss pg n1 vout ffon

* PASS DEVICE
* 800 um at 0.18 um: 24 mA at ss_cold with pg at 0.1 V and 225 mV across it
xmpass vout pg vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=80 mult=80 ad=2.9 as=2.9 pd=20.58 ps=20.58

* GMFF2 (M21)
* always-on part, 6x the stage-2 input device, the bleed that holds the
* light-load margin in both modes
xm21a vout n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fast-mode part, enabled by ffon, 2/3 of the input device. Two units instead
* of four save 5 uA of iq_fast and cost about 0.1 degree at the output break.
xm21b vout n1 s21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw21 s21 ffon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends zinlo_pass
