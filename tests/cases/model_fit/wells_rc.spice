* Wells beside core_rc.spice, a leak from vout alone

.subckt rectifier_wells vmid vout vss cell1_p cell1_n cell2_p cell2_n
Rleak vout vss 1g
.ends rectifier_wells
