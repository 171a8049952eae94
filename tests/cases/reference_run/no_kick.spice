* bias_reference with the start-up device missing
.subckt bias_reference vdd vss ibias
X0 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X1 kick pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
X2 src vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=88
.ends
