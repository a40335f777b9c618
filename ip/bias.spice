* ZINLO bias block
.subckt zinlo_bias vin vss lpm nb nc pb pc ffon

* CONSTANT-GM CORE
* pfet and nfet units of the stages, so every leg copies them exactly
xcore_pdiode pcore pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_pmirror ncore pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_ndiode ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* four units, about 53 mV across the resistor at tt
xcore_nratio pcore ncore degen vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
* two 109 kOhm units, 0.24 uA in each branch
xcore_r1 degen core_r1 vss sky130_fd_pr__res_high_po w=1 l=335
xcore_r2 core_r1 vss vss sky130_fd_pr__res_high_po w=1 l=335

* START-UP
* The pull-up stays at l=16 because l=20 sits on a model bin edge that stops
* the ss corner with a Pclm error. It draws 0.1 uA at tt once the core runs.
xstart_pullup startup ncore vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
* two core copies, over twice the pull-up current at every corner
xstart_pulldown startup ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
* pulls pcore down with tens of uA while the core is off
xstart_kick pcore startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NB LEG
* one core copy always, seven more in fast mode
xnb_copy nb pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb_copyfast nb_fast pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=7 mult=7

* The nfet half of each transmission gate loses its drive when nb or nc sits
* high at ss_cold, and the pfet half takes over there. Every mode switch is
* l=0.5, which keeps its leakage at ff_hot out of the 0.25 uA legs.
xnb_switchn nb_fast ffon nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb_switchp nb_fast lowpower nb vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode unit over a sink unit, so the sink's Vds matches the stages'
xnb_cascode nb nc nb_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb_sink nb_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PB LEG
xpb_copy pb ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb_copyfast pb_fast ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7
* pb sits low, so an nfet alone switches well
xpb_switch pb_fast ffon pb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode unit over a source unit
xpb_cascode pb pc pb_tail vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpb_source pb_tail pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* NC LEG
* The replica cascode stands on a resistor that carries the leg current, and
* its drop becomes the Vds of every sink under a cascode. Fast mode runs eight
* copies through one replica and one resistor unit, low-power mode two copies
* through two replicas and four units, so the drop and the replica's current
* density stay those of the stages in both modes.
xnc_copy nc pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=2 mult=2
xnc_copyfast nc_fast pcore vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=6 mult=6
xnc_switchn nc_fast ffon nc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc_switchp nc_fast lowpower nc vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cascode units
xnc_replica nc nc nc_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc_replicalp nc_low nc nc_source vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnc_switchlp nc lowpower nc_low vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* 132 kOhm units, 0.26 V at tt
xnc_r1 nc_source nc_r1 vss sky130_fd_pr__res_high_po w=1 l=405
xnc_r2 nc_r1 nc_r2 vss sky130_fd_pr__res_high_po w=1 l=405
xnc_r3 nc_r2 nc_r3 vss sky130_fd_pr__res_high_po w=1 l=405
xnc_r4 nc_r3 vss vss sky130_fd_pr__res_high_po w=1 l=405
* a few hundred ohms against 132 kOhm
xnc_bypass nc_r1 ffon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PC LEG
xpc_copy pc ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
xpc_copyfast pc_fast ncore vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=6 mult=6
* pc falls to 0.18 V at ss_cold, so only an nfet switches there
xpc_switch pc_fast ffon pc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode units
xpc_replica pc pc pc_source vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpc_replicalp pc_low pc pc_source vin sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpc_switchlp pc_low lowpower pc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* 132 kOhm units
xpc_r1 pc_r1 pc_source vss sky130_fd_pr__res_high_po w=1 l=405
xpc_r2 pc_r2 pc_r1 vss sky130_fd_pr__res_high_po w=1 l=405
xpc_r3 pc_r3 pc_r2 vss sky130_fd_pr__res_high_po w=1 l=405
xpc_r4 vin pc_r3 vss sky130_fd_pr__res_high_po w=1 l=405
xpc_bypass pc_r1 lowpower vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* MODE INVERTERS
* small, each drives the next inverter and a few switch gates
xinv1_n lpm_inverted lpm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv1_p lpm_inverted lpm vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinv2_n lowpower lpm_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv2_p lowpower lpm_inverted vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* edges under 4 ns into 1 pF at ss_cold
xinv3_n ffon lowpower vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinv3_p ffon lowpower vin vin sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* WIRE LOADS
cw_nb nb vss 50f
cw_nc nc vss 40f
cw_pb pb vss 50f
cw_pc pc vss 40f
cw_ffon ffon vss 30f
.ends zinlo_bias
