* ZINLO output divider
.subckt zinlo_divider vout fb vss
* 21 kOhm units, 4 over 8, 4.8 uA at 1.2 V
xru1 vout t1 vss sky130_fd_pr__res_high_po w=1.41 l=90
xru2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=90
xru3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=90
xru4 t3 fb vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl1 fb b1 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl4 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl5 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl6 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl7 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=90
xrl8 b7 vss vss sky130_fd_pr__res_high_po w=1.41 l=90
* end dummies, shorted
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=90
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=90
.ends zinlo_divider
