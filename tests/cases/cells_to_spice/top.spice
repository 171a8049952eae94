* top level with one toggle instance, its nets named after the toggle's ports

.subckt top vdd_test vss test_clk test_rst_n test_q
xtoggle vdd_test vss test_clk test_rst_n
+ test_q high toggle
rload test_q vss 1meg
.ends top
