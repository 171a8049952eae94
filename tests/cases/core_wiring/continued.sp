Core and wells, the core's line continued
Xcore rf_p rf_n vmid vout 0
+ cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells
.end
