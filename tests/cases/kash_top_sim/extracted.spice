* flat kash_top as an extraction gives it, cut down
.subckt kash_top rf_p rf_n vout vss vdd_test test_clk test_rst_n test_start test_out test_strobe test_done
X0 vmid rf_p cell1_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
C0 vout vss 1.2f
.ENDS
