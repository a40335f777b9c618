* ZINLO core: stages, compensation and divider
.subckt zinlo_core vin vss vref fb fbi vout n1 pg ffon nb nc pb pc
xs1 vin vss vref fbi n1 fb1 fb2 nm nb nc pb pc zinlo_stage1
xs2 vin vss n1 nm pg vout nb nc pb pc ffon zinlo_stage2
xdiv vout fb vss zinlo_divider

* AFCFC COMPENSATION
* Each MIM's bottom plate (second terminal) sits on vout or pg, the nodes that
* tolerate its substrate parasitic.
* Cm1a with gmfb1, vout to the output-side fold node
xcm1a fb1 vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Cm1b straight onto n1, because above gmfb1/Cm1 the buffered path alone
* leaves the inner loop through stage 2 and the pass device unstable
xcm1b n1 vout sky130_fd_pr__cap_mim_m3_1 w=42 l=42
* Cm2 with gmfb2, pg to the mirror-side fold node
xcm2 fb2 pg sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* PASS MILLER CAPACITOR
* Cmp damps the local loops through pg and the pass device. It sits in the core
* rather than the pass block, so the loop break at the output cuts its loop too.
* About 1.2 kOhm in series lets the boosters move pg a little ahead of Cmp on a
* load edge and adds a zero that lifts the output break's margin at 100 pF.
* More costs the local loop through the pass device its margin at 2 mA and
* 10 pF in low-power mode (48 degrees at 1.9 kOhm, ss_cold, schematic).
xcmp pgz vout sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrzp pg pgz vss sky130_fd_pr__res_high_po w=1.41 l=3
.ends zinlo_core
