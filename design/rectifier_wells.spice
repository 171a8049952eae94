* Well junctions of the two rectifier cells

* The kit's Magic rules extract none of these junctions (ps2dn only under the
* photo layer, pw2dn and the n-well to substrate diode not at all), so they
* sit beside the drawn core and stay in every simulation of it, schematic or
* extracted. The areas and perimeters are those drawn by
* layout/rectifier_core.tcl for each cell.

.subckt rectifier_wells vmid vout vss cell1_p cell1_n cell2_p cell2_n

* cell 1, p-well on vss, deep n-well on vmid
xwell1 vss vmid sky130_fd_pr__model__parasitic__diode_pw2dn area=472.8 perim=95.2
xdeep1 vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6

* cell 2, p-well on vmid, deep n-well on vout
* Between two nodes that are both off ground, the kit's pw2dn makes ngspice
* fail its operating point or settle on a wrong point without an error. Its
* series resistance is the card's 9e-10 Ohm over the area in um2 (1.9e-12 Ohm
* here), which is the likely cause. So this junction is its zero-bias
* capacitance alone, and its leakage, some tens of pA at ff_hot by estimate,
* is left out. Every kit junction here keeps its anode on vss, which every
* bench ties to ground.
cwell2 vmid vout {sw_pw_dnw_cj*1e-12*472.8 + 3.743e-16*95.2}
xdeep2 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6

* PMOS n-wells to substrate, one per pass device, each well on its gate
* (the opposite input of its cell). The cell-1 wells swing about 0.1 V
* below the substrate on every cycle, so these carry forward current too.
xnwell1p vss cell1_p sky130_fd_pr__model__parasitic__diode_pd2nw area=21.21 perim=20.28
xnwell1n vss cell1_n sky130_fd_pr__model__parasitic__diode_pd2nw area=21.21 perim=20.28
xnwell2p vss cell2_p sky130_fd_pr__model__parasitic__diode_pd2nw area=21.21 perim=20.28
xnwell2n vss cell2_n sky130_fd_pr__model__parasitic__diode_pd2nw area=21.21 perim=20.28

.ends rectifier_wells
