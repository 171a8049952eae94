Core without its wells
Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
.end
