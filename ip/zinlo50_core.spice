* ZINLO50 core: stages, compensation and divider
.subckt zinlo50_core vin vss vref fb fbi vout n1 pg ffon nb nc pb nch pch
xs1 vin vss vref fbi n1 fb1 fb2 nm nb nc pb nch pch zinlo50_stage1
xs2 vin vss n1 nm pg vout nb nc pb nch pch ffon zinlo50_stage2
xdiv vout fb vss zinlo_divider

* AFCFC COMPENSATION
* as in the 1.2 V core, bottom plates on vout and pg
xcm1a fb1 vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm1b n1 vout sky130_fd_pr__cap_mim_m3_1 w=42 l=42
* Smaller than the 1.2 V core's 36 x 36 um, because Cm2 is most of the charge
* that the boosters move on pg: 24 x 24 um took 60 mV off the overshoot and
* left 39 degrees at 200 uA and 100 pF, 33 x 33 um keeps 47 degrees.
xcm2 fb2 pg sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* PASS MILLER CAPACITOR
* 40 x 40 um, because the pass gate's detectors join the local loop that Cmp
* closes around the pass device, which crosses near 20 MHz at the output
* break with 100 pF. 32 x 32 um left 39 degrees there at ff_cold.
xcmp pgz vout sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrzp pg pgz vss sky130_fd_pr__res_high_po w=1.41 l=3
.ends zinlo50_core
