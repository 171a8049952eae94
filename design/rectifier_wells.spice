* Deep n-well junctions of the two rectifier cells

* The kit's Magic rules extract neither junction (ps2dn only under the photo
* layer, pw2dn not at all), so they sit beside the drawn core and stay
* in every simulation of it, schematic or extracted. Each cell's NMOS pair has
* a p-well of about 30 x 25 um inside a deep n-well of about 40 x 35 um.

.subckt rectifier_wells vmid vout vss

* cell 1, p-well on vss, deep n-well on vmid
xwell1 vss vmid sky130_fd_pr__model__parasitic__diode_pw2dn area=750 perim=110
xdeep1 vss vmid sky130_fd_pr__model__parasitic__diode_ps2dn area=1400 perim=150

* cell 2, p-well on vmid, deep n-well on vout
* The kit's pw2dn fails its operating point in ngspice between two nodes that
* are both off ground, so this junction is its zero-bias capacitance alone.
* Its leakage, some tens of pA at ff_hot by estimate, is left out.
cwell2 vmid vout {sw_pw_dnw_cj*1e-12*750 + 3.743e-16*110}
xdeep2 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=1400 perim=150

.ends rectifier_wells
