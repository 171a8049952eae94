* A core of plain capacitors with a leak on each input, for the fit's AC runs

.subckt rectifier_core rf_p rf_n vmid vout vss cell1_p cell1_n cell2_p cell2_n
C1p rf_p cell1_p 20p
C1n rf_n cell1_n 20p
C2p rf_p cell2_p 20p
C2n rf_n cell2_n 20p
Cx1p cell1_p vss 0.5p
Cx1n cell1_n vss 0.5p
Cx2p cell2_p vss 1p
Cx2n cell2_n vss 1p

* conduction at 0 V, as the fast PMOS gives at ff_hot
R1p cell1_p vss 300k
R1n cell1_n vss 300k
R2p cell2_p vmid 300k
R2n cell2_n vmid 300k

Cmid vmid vss 11p
Cout vout vss 0.5p
.ends rectifier_core
