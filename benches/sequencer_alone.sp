Kash sequencer alone as transistors, with the system testbench's tester pins and solver options

.include ../build/kash_sequencer.spice

.param tclk=40u
.param trail=20u
.param tstop=4.882m
.csparam tstop={tstop}

* the system testbench's options, step limit and tester inputs
.option reltol=1e-4 chgtol=1e-17 klu

vrail vdd_test 0 pwl(0 0 {trail} {vdd})
vclk clk_source 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source test_clk 50
vreset reset_source 0 pwl(0 0 {trail} {vdd} 50u {vdd} 50.005u 0 130u 0 130.005u {vdd})
rreset reset_source test_rst_n 50
vstart start_source 0 pwl(0 0 210u 0 210.005u {vdd})
rstart start_source test_start 50
vahead ahead 0 pulse(0 1m {tclk/2-100n} 1n 1n 10n {tclk/2})
rahead ahead 0 1meg

xsequencer vdd_test 0 test_clk test_rst_n test_start sel_075 sel_150 sel_300 sel_out sel_mid buf_en
+ test_strobe test_done kash_sequencer

* gate loads of the bank switches, the mux and the buffer, estimated
cload_075 sel_075 0 20f
cload_150 sel_150 0 20f
cload_300 sel_300 0 20f
cload_out sel_out 0 20f
cload_mid sel_mid 0 20f
cload_buf buf_en 0 20f

.control
set num_threads=1
tran 0.1u $&tstop 0 0.2u
let rail = v(vdd_test)
let clk = v(test_clk)
let rst_n = v(test_rst_n)
let start = v(test_start)
let strobe = v(test_strobe)
let done = v(test_done)
let buf_en = v(buf_en)
let sel_075 = v(sel_075)
let sel_150 = v(sel_150)
let sel_300 = v(sel_300)
let sel_out = v(sel_out)
let sel_mid = v(sel_mid)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sequencer_trace.txt rail clk rst_n start strobe done buf_en sel_075 sel_150 sel_300 sel_out sel_mid
.endc

.end
