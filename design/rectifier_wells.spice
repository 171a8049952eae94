* Deep n-well junctions of the two rectifier cells

* The kit's Magic rules extract neither junction (ps2dn only under the photo
* layer, pw2dn not at all), so they sit beside the drawn core and stay
* in every simulation of it, schematic or extracted. The areas and perimeters
* are those drawn by layout/rectifier_core.tcl for each cell.

.subckt rectifier_wells vmid vout vss

* cell 1, p-well on vss, deep n-well on vmid
xwell1 vss vmid sky130_fd_pr__model__parasitic__diode_pw2dn area=472.8 perim=95.2
xdeep1 vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6

* cell 2, p-well on vmid, deep n-well on vout
* The kit's pw2dn fails its operating point in ngspice between two nodes that
* are both off ground, so this junction is its zero-bias capacitance alone.
* Its leakage, some tens of pA at ff_hot by estimate, is left out.
cwell2 vmid vout {sw_pw_dnw_cj*1e-12*472.8 + 3.743e-16*95.2}
xdeep2 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=617.1 perim=106.6

.ends rectifier_wells
