* Wells with a port that the core does not have
.subckt rectifier_wells vmid vout vss cell1_p cell1_n cell2_p cell2_n substrate
xdeep2 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6
.ends rectifier_wells
