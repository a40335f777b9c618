* ZINLO50 bias block
.subckt zinlo50_bias vin vss lpm nb nc pb nch pch ffon

* CONSTANT-GM CORE
* Thick units, since the mirror and ratio devices see up to 3.2 V from drain
* to source. Every leg copies them with the same thick units, so no mirror
* crosses oxides.
xcore_pdiode pcore pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_pmirror ncore pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_ndiode ncore ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcore_nratio pcore ncore degen vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
* ten units of the 1.41 um model; l=111 puts the nb leg at the 1.2 V block's
* 1.94 uA at tt
xcore_r1 degen core_r1 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r2 core_r1 core_r2 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r3 core_r2 core_r3 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r4 core_r3 core_r4 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r5 core_r4 core_r5 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r6 core_r5 core_r6 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r7 core_r6 core_r7 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r8 core_r7 core_r8 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r9 core_r8 core_r9 vss sky130_fd_pr__res_high_po_1p41 l=111
xcore_r10 core_r9 vss vss sky130_fd_pr__res_high_po_1p41 l=111

* START-UP
* The pull-up's gate is on nch, which sits at 0 V on a dead supply and about
* 2 V once the legs run, so the pull-up gives microamps at start and tens of
* nA after. The kick copies a quarter of it through the clamp diode, which
* bounds the overshoot of every leg while the core comes up.
xstart_pullup1 start_series nch vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstart_pullup2 startup nch start_series vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xstart_clamp startup startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstart_kick pcore startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58
* two core copies, over the running pull-up current at every corner
xstart_pulldown startup ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2

* The nb and pb legs carry eight core copies in fast mode and one in
* low-power mode, so the stages' units get an eighth of their current at the
* same diode. The nc, nch and pch legs carry one copy in both modes and
* switch seven more replicas in for low-power mode, as the 1.2 V block does.

* NB LEG
xnb_copy nb pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnb_copylp nb_switched pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 m=7 mult=7
* The switches sit at the copies' drains. At their sources every switch edge
* kicked pcore through the copies' gate capacitance, and after low-power mode
* the core took about 1.5 us to settle, which moved the output 10 mV.
xnb_switchlp nb lowpower_slow nb_switched vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* thin cascode unit over a thin sink unit, as in the stages
xnb_cascode nb nc nb_tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnb_sink nb_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Two diodes across the cascode hold nb near 1.2 V if nc lags the leg at
* start-up. Each has about 0.2 V across it in operation.
xnb_clamp1 nb nb nb_clamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb_clamp2 nb_clamp nb_clamp nb_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PB LEG
* The thick cascode on nch holds the copies' drains near 0.9 V, the core
* diode's own Vds, so the copies do not gain 5% from 2 V of Vds.
xpb_copycascode pb nch pb_copies vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpb_copy pb_copies ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb_copylp pb_switched ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7
xpb_switchlp pb_copies fastmode_slow pb_switched vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* thick cascode unit on pch under a thin source unit, as in the stages
xpb_cascode pb pch pb_tail vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpb_source pb_tail pb vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Two diodes across the cascode keep pb within 1.4 V of vin while pch is
* still high at start-up. The source unit carries their current too, so
* they move no copy.
xpb_clamp1 pb_clamp pb_clamp pb_tail vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpb_clamp2 pb pb pb_clamp vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NC LEG
* The replica runs at one copy, so it has an eighth of the stages'
* cascode's W/L (2/1) for the same density. w=0.42 l=1.68 keeps the width
* legal.
xnc_copy nc pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnc_replica nc nc nc_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnc_replicalp nc_low nc nc_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.68 as=0.12 ad=0.12 ps=1.42 pd=1.42 m=7 mult=7
xnc_switchlp nc lowpower_slow nc_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 1.15 MOhm, 0.28 V at tt, which puts the stages' sinks at 0.26 V
xnc_r1 nc_source nc_r1 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r2 nc_r1 nc_r2 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r3 nc_r2 nc_r3 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r4 nc_r3 nc_r4 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r5 nc_r4 nc_r5 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r6 nc_r5 nc_r6 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r7 nc_r6 nc_r7 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r8 nc_r7 nc_r8 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r9 nc_r8 nc_r9 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r10 nc_r9 nc_r10 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r11 nc_r10 nc_r11 vss sky130_fd_pr__res_high_po_0p35 l=95
xnc_r12 nc_r11 vss vss sky130_fd_pr__res_high_po_0p35 l=95

* NCH LEG
* thick replica at an eighth of the w=4 l=1 unit, over a thin diode and a
* resistor whose tempcos cancel to about 0.9 V
xnch_copy nch pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnch_replica nch nch nch_shift vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xnch_replicalp nch_low nch nch_shift vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 m=7 mult=7
* a pfet, since nch sits too high for an nfet switch at 3.0 V
xnch_switchlp nch_low fastmode_slow nch vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* weak inversion, for the steepest negative tempco
xnch_shift nch_shift nch_shift nch_source vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1.29 MOhm, 0.3 V at tt
xnch_r1 nch_source nch_r1 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r2 nch_r1 nch_r2 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r3 nch_r2 nch_r3 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r4 nch_r3 nch_r4 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r5 nch_r4 nch_r5 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r6 nch_r5 nch_r6 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r7 nch_r6 nch_r7 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r8 nch_r7 nch_r8 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r9 nch_r8 nch_r9 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r10 nch_r9 nch_r10 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r11 nch_r10 nch_r11 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r12 nch_r11 nch_r12 vss sky130_fd_pr__res_high_po_0p35 l=98.6
xnch_r13 nch_r12 vss vss sky130_fd_pr__res_high_po_0p35 l=98.6

* PCH LEG
* thick replica at an eighth of the w=4 l=1 unit under a resistor from vin
xpch_copy pch ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpch_replica pch pch pch_source vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58
xpch_replicalp pch_low pch pch_source vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 m=7 mult=7
xpch_switchlp pch fastmode_slow pch_low vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* 1.55 MOhm. The narrow replica needs 60 mV less than the unit, so the
* drop is 0.39 V for the unit's 0.33 V at tt.
xpch_r1 vin pch_r1 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r2 pch_r1 pch_r2 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r3 pch_r2 pch_r3 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r4 pch_r3 pch_r4 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r5 pch_r4 pch_r5 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r6 pch_r5 pch_r6 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r7 pch_r6 pch_r7 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r8 pch_r7 pch_r8 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r9 pch_r8 pch_r9 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r10 pch_r9 pch_r10 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r11 pch_r10 pch_r11 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r12 pch_r11 pch_r12 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r13 pch_r12 pch_r13 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r14 pch_r13 pch_r14 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r15 pch_r14 pch_r15 vss sky130_fd_pr__res_high_po_0p35 l=96.5
xpch_r16 pch_r15 pch_source vss sky130_fd_pr__res_high_po_0p35 l=96.5

* MODE INPUT
* lpm comes from 1.8 V logic, so a thick nfet reads it against a pull-up of
* about 0.3 uA. A thick inverter on vin would draw 21 uA and misread 1.6 V.
xlpm_pullup lpm_sense pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26
xlpm_read lpm_sense lpm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Holds the node low, in low-power mode, until the core runs, since the
* pull-up is off before then. It copies the start-up clamp's current.
xlpm_reset lpm_sense startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 as=0.15 ad=0.15 ps=1.58 pd=1.58

* MODE INVERTERS
* minimum first stage, to keep the weakly pulled node light
xinv1_n lowpower lpm_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xinv1_p lowpower lpm_sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sized for 1 pF of stage switch gates on ffon
xinv2_n ffon lowpower vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinv2_p ffon lowpower vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* SLOW LEG SWITCH DRIVES
* A quarter-unit core copy charges lowpower_slow and 0.2 pF, and a
* half-unit copy discharges fastmode_slow and 0.2 pF, so the nb and pb legs
* reach low-power mode over a few microseconds and within 1 us of each
* other. Both snap back when fast mode returns. fastmode_slow's capacitor
* goes to vin, so at power-up in low-power mode both drives start in fast
* mode, as in the 1.2 V block.
xslowlp_n lowpower_slow ffon vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslowlp_p lowpower_slow ffon slowlp_source vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslowlp_source slowlp_source pcore vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xslowlp_cap lowpower_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xslowfast_p fastmode_slow lowpower vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslowfast_n fastmode_slow lowpower slowfast_source vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xslowfast_source slowfast_source ncore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xslowfast_cap vin fastmode_slow sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RESISTOR DUMMIES
* one at each end of each resistor's units, shorted to vss
xres_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=111
xres_dummy2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=111
xres_dummy3 vss vss vss sky130_fd_pr__res_high_po_0p35 l=95
xres_dummy4 vss vss vss sky130_fd_pr__res_high_po_0p35 l=95
.ends zinlo50_bias
