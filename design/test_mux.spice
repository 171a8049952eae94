* test_mux: 2:1 transmission-gate mux onto the buffer input

.subckt test_mux vdd vss vout vmid sel_out sel_mid bufin

* select inverters for the PMOS gates
xinv_out_p sel_out_b sel_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv_out_n sel_out_b sel_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv_mid_p sel_mid_b sel_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv_mid_n sel_mid_b sel_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* vout leg
* The series NMOS is the only device touching vout. Its gate is the select itself,
* so with the rail at 0 V it blocks at Vgs = 0. Minimum width and long L keep its
* off current at ff_hot well under 0.1 nA, and its on resistance is irrelevant
* because the buffer input draws no DC current.
xser_out vout sel_out inner_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtg_out_n inner_out sel_out bufin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* n-well on the inner node, never on the rail
xtg_out_p inner_out sel_out_b bufin inner_out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* vmid leg
xser_mid vmid sel_mid inner_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtg_mid_n inner_mid sel_mid bufin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xtg_mid_p inner_mid sel_mid_b bufin inner_mid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends test_mux
