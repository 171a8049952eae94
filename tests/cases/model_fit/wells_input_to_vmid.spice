* A junction from a cell input to vmid, which the model cannot place
.subckt rectifier_wells vmid vout vss cell1_p cell1_n cell2_p cell2_n
xbad vmid cell2_p sky130_fd_pr__model__parasitic__diode_pd2nw area=21.21 perim=20.28
.ends rectifier_wells
