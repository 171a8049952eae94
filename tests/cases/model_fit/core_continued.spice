* A core whose port list runs onto a continuation line
.subckt rectifier_core rf_p rf_n vmid vout vss
+ cell1_p cell1_n cell2_p cell2_n
C1p rf_p cell1_p 20p
.ends rectifier_core
