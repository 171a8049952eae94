* isolation: test path with the test rail at 0 V, leakage from vout and vmid

.include ../build/kash_sequencer.spice
.include ../design/kash_top_wires.spice
.param vout_v=0.3 vmid_v=0.15

* field conditions
* The tester leaves its rail and controls at 0 V. The sequencer is unpowered
* but present, so its outputs float wherever its cells leave them.
vrail vdd_test 0 0
vclk clk_source 0 0
rclk clk_source test_clk 50
vreset reset_source 0 0
rreset reset_source test_rst_n 50
vstart start_source 0 0
rstart start_source test_start 50
vvout vout 0 {vout_v}
vvmid vmid 0 {vmid_v}

* test path, wired as in kash_top
xbank vout 0 sel_075 sel_150 sel_300 load_bank
xmux vdd_test 0 vout vmid sel_out sel_mid bufin test_mux
xbuffer vdd_test 0 bufin test_out test_out ibias buf_en test_buffer
xreference vdd_test 0 ibias bias_reference
xsequencer vdd_test 0 test_clk test_rst_n test_start sel_075 sel_150 sel_300 sel_out sel_mid buf_en test_strobe test_done kash_sequencer

* straps as in kash_top
xwires vout vmid bufin ibias test_out sel_075 sel_150 sel_300 sel_out sel_mid buf_en 0 kash_top_wires

* tester load
cload test_out 0 100p
rload test_out 0 1meg

.control
set num_threads=1
save vout vmid i(vvout) i(vvmid) sel_075 sel_150 sel_300 sel_out sel_mid buf_en

* operating point
op
let op_na = -1e9*i(vvout)
let op_mid_na = -1e9*i(vvmid)
let op_selects_mv = 1e3*(abs(v(sel_075)) + abs(v(sel_150)) + abs(v(sel_300)) + abs(v(sel_out)) + abs(v(sel_mid)) + abs(v(buf_en)))
print op_na op_mid_na op_selects_mv
set op_vout = "$&op_na"
set op_vmid = "$&op_mid_na"

* A failed operating point falls back to a short transient and can leave the
* unpowered nodes off balance, so the figures come from the end of a transient
* started at the same point, and the operating point must agree with them.
tran 10u 3m 0 10u
meas tran i_late avg i(vvout) from=2.5m to=3m
meas tran i_early avg i(vvout) from=2m to=2.5m
meas tran i_mid_late avg i(vvmid) from=2.5m to=3m
meas tran i_mid_early avg i(vvmid) from=2m to=2.5m
let i_na = -1e9*i_late
let i_mid_na = -1e9*i_mid_late
let drift_na = -1e9*(i_late - i_early)
let drift_mid_na = -1e9*(i_mid_late - i_mid_early)
let op_gap_na = abs(i_na - ($op_vout)) + abs(i_mid_na - ($op_vmid))
print i_na i_mid_na drift_na drift_mid_na op_gap_na
.endc

.end
