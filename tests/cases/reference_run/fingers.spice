* bias_reference as an extraction might give it: devices renumbered, xsense in two fingers
* with one drawn source-first, the resistor as a 0p35 device, dummy strips and a dummy PMOS
.subckt bias_reference vdd vss ibias
X0 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1
X1 pg ng src vss sky130_fd_pr__nfet_01v8 w=20 l=1
X2 kick pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X3 vdd pg kick vdd sky130_fd_pr__pfet_01v8 w=4 l=2
X4 vdd kick ng vdd sky130_fd_pr__pfet_01v8 w=1 l=2
X5 vss src vss sky130_fd_pr__res_xhigh_po_0p35 l=88
X6 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=88
X7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
X8 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2
C0 kick vss 1.2f
.ends
