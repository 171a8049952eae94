Core and wells on different cell-input nodes
Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 in1_p in1_n in2_p in2_n rectifier_wells
.end
