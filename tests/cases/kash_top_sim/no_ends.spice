.subckt kash_top rf_p rf_n vout vss
C0 vout vss 1f
