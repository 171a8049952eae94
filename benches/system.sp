Kash system testbench, the whole IP at the tester's pins

.include ../build/kash_top_sim.spice

.param amplitude=0.2
.param frequency=100k
.param tclk=40u
.param trail=20u

* The flops of the kit's cells carry too little charge for ngspice's default
* charge tolerance, and at looser settings they capture on the wrong side of
* a clock edge. Of the settings tried, only these two held the sequence.
* KLU cuts the run time. Device bypass is left off: on the drawn IP it made
* ngspice reject about twice as many steps, and a run took 1.5 times as long
* (runs/system_solver_options.txt).
.option reltol=1e-4 chgtol=1e-17 klu

* link, antiphase, 1 kOhm a side
vlinkp link_p 0 sin(0 {amplitude} {frequency})
vlinkn link_n 0 sin(0 {-amplitude} {frequency})
rsourcep link_p rf_p 1k
rsourcen link_n rf_n 1k

* test rail ramp
vrail vdd_test 0 pwl(0 0 {trail} {vdd})

* tester clock and controls, 50 Ohm with 5 ns edges
* Clock rises at 40 us and every 40 us after. Reset is released with the
* rail, so the flops power up unreset before the tester pulses it low, and
* the mux decode must keep sel_out and sel_mid apart meanwhile. Reset and
* start change half a clock away from any edge.
vclk clk_source 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclk clk_source test_clk 50
vreset reset_source 0 pwl(0 0 {trail} {vdd} 50u {vdd} 50.005u 0 130u 0 130.005u {vdd})
rreset reset_source test_rst_n 50
vstart start_source 0 pwl(0 0 210u 0 210.005u {vdd})
rstart start_source test_start 50

* A time point 100 ns ahead of every clock edge, rising and falling. ngspice
* restarts its integration there, and without it flops of the transistor
* sequencer flipped in the first step of a clock ramp, before the buffered
* clock had moved (runs/sequencer_edges.txt). The source drives nothing.
vahead ahead 0 pulse(0 1m {tclk/2-100n} 1n 1n 10n {tclk/2})
rahead ahead 0 1meg

xtop rf_p rf_n vout 0 vdd_test test_clk test_rst_n test_start test_out test_strobe test_done kash_top

* loads outside the IP
cload vout 0 40p
ctester test_out 0 100p
rtester test_out 0 1meg

.tran 0.1u 4.882m 0 0.2u

.control
set num_threads=1
save vdd_test test_out vout xtop.vmid test_strobe test_done xtop.buf_en xtop.sel_out xtop.sel_mid
+ xtop.sel_075 xtop.sel_150 xtop.sel_300 xtop.xbank.tap_075 xtop.xbank.tap_150 xtop.xbank.tap_300 i(vrail)
+ test_clk test_rst_n test_start
run

let rail = v(vdd_test)
let pin = v(test_out)
let vout = v(vout)
let vmid = v(xtop.vmid)
let strobe = v(test_strobe)
let done = v(test_done)
let buf_en = v(xtop.buf_en)
let sel_out = v(xtop.sel_out)
let sel_mid = v(xtop.sel_mid)
let sel_075 = v(xtop.sel_075)
let sel_150 = v(xtop.sel_150)
let sel_300 = v(xtop.sel_300)
let tap_075 = v(xtop.xbank.tap_075)
let tap_150 = v(xtop.xbank.tap_150)
let tap_300 = v(xtop.xbank.tap_300)
let i_rail = i(vrail)
let clk = v(test_clk)
let rst_n = v(test_rst_n)
let start = v(test_start)

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata system_trace.txt rail pin vout vmid strobe done buf_en sel_out sel_mid sel_075 sel_150 sel_300 tap_075 tap_150 tap_300 i_rail clk rst_n start
.endc

.end
