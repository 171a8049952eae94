* Two-stage rectifier core with its coupling and reservoir capacitors

.include rectifier_cell.spice

* The cell inputs are ports too, because the PMOS n-wells on them have
* junctions to the substrate that extraction does not give (rectifier_wells).
.subckt rectifier_core rf_p rf_n vmid vout vss cell1_p cell1_n cell2_p cell2_n

* Stacked cells
Xcell1 cell1_p cell1_n vss vmid vss rectifier_cell
Xcell2 cell2_p cell2_n vmid vout vss rectifier_cell

* Coupling capacitors, 11 units of 30 x 30 um (20.0 pF) each
* Terminal c1 is the metal3 bottom plate, so it faces the link where its
* parasitic to substrate is driven by the source and costs nothing.
XC1P1 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P2 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P3 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P4 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P5 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P6 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P7 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P8 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P9 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P10 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1P11 cell1_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XC1N1 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N2 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N3 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N4 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N5 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N6 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N7 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N8 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N9 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N10 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1N11 cell1_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XC2P1 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P2 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P3 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P4 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P5 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P6 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P7 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P8 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P9 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P10 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2P11 cell2_p rf_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XC2N1 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N2 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N3 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N4 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N5 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N6 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N7 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N8 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N9 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N10 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2N11 cell2_n rf_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Reservoir, 6 units of 30 x 30 um (10.9 pF), bottom plate on vss
XCM1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM3 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM4 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM5 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCM6 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Wire loads
* The core is drawn, so its wiring and plate parasitics come from the
* extracted layout and none are estimated here.

.ends rectifier_core
