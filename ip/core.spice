* ZINLO core: stages, compensation and divider
.subckt zinlo_core vin vss vref fb fbi vout n1 pg ffon nb nc pb pc
xs1 vin vss vref fbi n1 fb1 fb2 nm nb nc pb pc zinlo_stage1
xs2 vin vss n1 nm pg vout nb nc pb pc zinlo_stage2
xdiv vout fb vss zinlo_divider

* AFCFC COMPENSATION
* Cm1a with gmfb1, vout to the output-side fold node
xcm1a fb1 vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Cm1b straight onto n1, because above gmfb1/Cm1 the buffered path alone
* leaves the inner loop through stage 2 and the pass device unstable
xcm1b n1 vout sky130_fd_pr__cap_mim_m3_1 w=44 l=44
* Cm2 with gmfb2, pg to the mirror-side fold node
xcm2 fb2 pg sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends zinlo_core
