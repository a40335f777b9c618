* ZINLO bias block
.subckt zinlo_bias vin vss lpm nb nc pb pc ffon

* CONSTANT-GM CORE
* pfet and nfet units of the stages, so every leg copies them exactly
xcore_pdiode pcore pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_pmirror ncore pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_ndiode ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* four units, about 53 mV across the resistor at tt
xcore_nratio pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
* 218 kOhm in ten units of the 1.41 um model, as drawn, 0.24 uA in each
* branch. l=93.62 gives the leg currents of the former 1 um pair at tt.
xcore_r1 degen core_r1 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r2 core_r1 core_r2 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r3 core_r2 core_r3 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r4 core_r3 core_r4 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r5 core_r4 core_r5 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r6 core_r5 core_r6 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r7 core_r6 core_r7 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r8 core_r7 core_r8 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r9 core_r8 core_r9 vss sky130_fd_pr__res_high_po_1p41 l=93.62
xcore_r10 core_r9 vss vss sky130_fd_pr__res_high_po_1p41 l=93.62

* START-UP
* The pull-up stays at l=16 because l=20 sits on a model bin edge that stops
* the ss corner with a Pclm error. It draws 0.1 uA at tt once the core runs.
xstart_pullup startup ncore vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
* two core copies, over twice the pull-up current at every corner
xstart_pulldown startup ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
* pulls pcore down with tens of uA while the core is off
xstart_kick pcore startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Every leg carries eight core copies in both modes. Low-power mode switches
* seven more diode units onto each leg, which brings its voltage to the
* one-copy value while the node stays driven. No fast copy floats, so a mode
* change dumps no stored charge onto the stages' gates.

* NB LEG
xnb_copy nb pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8 mult=8

* cascode unit over a sink unit, so the sink's Vds matches the stages'
xnb_cascode nb nc nb_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb_sink nb_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* low-power diode units
xnb_cascodelp nb_low nc nb_taillp vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7
xnb_sinklp nb_taillp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7

* The switches sit at the diodes' drains, where a drop moves no gate and the
* switched node is a junction of a few fF. l=0.5 keeps their leakage at
* ff_hot out of the leg.
xnb_switchlp nb lowpower_slow nb_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PB LEG
xpb_copy pb ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8

* cascode unit over a source unit
xpb_cascode pb pc pb_tail vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpb_source pb_tail pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* low-power diode units
xpb_cascodelp pb_low pc pb_taillp vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=7 mult=7
xpb_sourcelp pb_taillp pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=7 mult=7
* pb sits low, so an nfet alone switches well
xpb_switchlp pb lowpower_slow pb_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NC LEG
* The replica cascode stands on a resistor that carries the leg current, and
* its drop becomes the Vds of every sink under a cascode. One replica in fast
* mode and eight in low-power mode keep the replica's current density that of
* the stages' cascodes in both modes.
xnc_copy nc pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=8 mult=8
xnc_replica nc nc nc_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc_replicalp nc_low nc nc_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7
xnc_switchlp nc lowpower_slow nc_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* 132 kOhm, 0.26 V at tt, in six units of the 1.41 um model
xnc_r1 nc_source nc_r1 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xnc_r2 nc_r1 nc_r2 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xnc_r3 nc_r2 nc_r3 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xnc_r4 nc_r3 nc_r4 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xnc_r5 nc_r4 nc_r5 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xnc_r6 nc_r5 vss vss sky130_fd_pr__res_high_po_1p41 l=94.27

* PC LEG
xpc_copy pc ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8
xpc_replica pc pc pc_source vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpc_replicalp pc_low pc pc_source vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=7 mult=7
* pc falls to 0.18 V at ss_cold, so an nfet alone switches there
xpc_switchlp pc lowpower_slow pc_low vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* 132 kOhm in six units, as for nc
xpc_r1 vin pc_r1 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xpc_r2 pc_r1 pc_r2 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xpc_r3 pc_r2 pc_r3 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xpc_r4 pc_r3 pc_r4 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xpc_r5 pc_r4 pc_r5 vss sky130_fd_pr__res_high_po_1p41 l=94.27
xpc_r6 pc_r5 pc_source vss sky130_fd_pr__res_high_po_1p41 l=94.27

* RESISTOR DUMMIES
* one at each end of each resistor's units, shorted to vss
xres_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=93.62
xres_dummy2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=93.62
xres_dummy3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=94.27
xres_dummy4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=94.27

* MODE INVERTERS
* small, each drives the next inverter
xinv1_n lpm_inverted lpm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv1_p lpm_inverted lpm vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv2_n lowpower lpm_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv2_p lowpower lpm_inverted vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* edges under 4 ns into 1 pF at ss_cold
xinv3_n ffon lowpower vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinv3_p ffon lowpower vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* SLOW LEG SWITCH DRIVE
* A weak copy of the core pfet charges the leg switches' gates and 0.2 pF, so
* the low-power diode units come in over 2.8 to 5.3 us and the stages' currents
* fall without kicking the output. The switches open within 6 ns when fast mode
* returns. At power-up in low-power mode the same slow edge keeps the stages at
* fast-mode bias for the first microseconds, so the loop does not slew on an
* eighth of its current.
xslow_n lowpower_slow lpm_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslow_p lowpower_slow lpm_inverted slow_source vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xslow_source slow_source pcore vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xslow_cap lowpower_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends zinlo_bias
