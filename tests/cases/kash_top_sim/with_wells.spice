.subckt kash_top rf_p rf_n vout vss
xwells vmid vout vss cell1_p cell1_n cell2_p cell2_n rectifier_wells
.ends kash_top
