* Two cells' coupling, in the schematic's and the extraction's forms
.subckt rectifier_core rf_p rf_n vmid vout vss
XC1P1 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P2 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X3 rf_p cell1_p sky130_fd_pr__cap_mim_m3_1 l=30 w=30
XC1N1 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
XC2P1 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCM1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw2 cell1_n rf_n 9.1289e-13
Cw8 rf_p cell1_p 1e-13
Cw9 cell1_p vmid 3.17324e-15
.ends rectifier_core
