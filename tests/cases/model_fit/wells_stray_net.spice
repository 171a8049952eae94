* Wells with a junction on a net the model does not hold
.subckt rectifier_wells vmid vout vss
xwell1 vss vmid sky130_fd_pr__model__parasitic__diode_pw2dn area=472.8 perim=95.2
xdeep2 vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6
.ends rectifier_wells
