.subckt kash_top a b
.ends
.subckt kash_top a b
.ends
