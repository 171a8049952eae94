Kash discharge screen: the clock stopped in the fifth strobe, then the link switched to 0 V

.include ../build/kash_top_sim.spice

.param amplitude=0.2
.param frequency=100k
.param tclk=40u
.param trail=20u
* The fifth strobe rises on clock edge 121. The tester holds the clock high
* after it and switches the link off 100 us later, on a zero crossing.
.param stop_edge=121
.param tstop_clock={stop_edge*tclk + tclk/4}
.param toff={stop_edge*tclk + 100u}
.param twait=2m
.csparam toff={toff}

* The flops of the kit's cells carry too little charge for ngspice's default
* charge tolerance, and at looser settings they capture on the wrong side of
* a clock edge. Of the settings tried, only these two held the sequence.
* KLU cuts the run time. Device bypass is left off: on the drawn IP it made
* ngspice reject about twice as many steps, and a run took 1.5 times as long
* (runs/system_solver_options.txt).
.option reltol=1e-4 chgtol=1e-17 klu

* link, antiphase, 1 kOhm a side
blinkp link_p 0 v = time < {toff} ? {amplitude}*sin(2*pi*{frequency}*time) : 0
blinkn link_n 0 v = time < {toff} ? {-amplitude}*sin(2*pi*{frequency}*time) : 0
rsourcep link_p rf_p 1k
rsourcen link_n rf_n 1k

* test rail ramp
vrail vdd_test 0 pwl(0 0 {trail} {vdd})

* tester clock and controls, 50 Ohm with 5 ns edges
* Clock rises at 40 us and every 40 us after. Reset is released with the
* rail, so the flops power up unreset before the tester pulses it low, and
* the mux decode must keep sel_out and sel_mid apart meanwhile. Reset and
* start change half a clock away from any edge.
vclock clock_pulse 0 pulse(0 {vdd} {tclk} 5n 5n {tclk/2-5n} {tclk})
rclock clock_pulse 0 1meg
bclk clk_source 0 v = time < {tstop_clock} ? v(clock_pulse) : {vdd}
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

.tran 0.1u {toff + twait + 10u} 0 0.2u

.control
set num_threads=1
save vout test_out test_strobe test_done test_clk xtop.sel_out xtop.sel_075 xtop.sel_150 xtop.sel_300 i(vrail)
run

* Fifth strobe
meas tran strobe5 when v(test_strobe)=0.9 rise=5
let strobe5_us = 1e6*strobe5
print strobe5_us

* vout and test_out at the link's switch-off and every 0.25 ms after it
let t0 = toff
meas tran vout_0 find v(vout) at=$&t0
meas tran pin_0 find v(test_out) at=$&t0
let t1 = toff + 0.25m
meas tran vout_1 find v(vout) at=$&t1
meas tran pin_1 find v(test_out) at=$&t1
let t2 = toff + 0.5m
meas tran vout_2 find v(vout) at=$&t2
meas tran pin_2 find v(test_out) at=$&t2
let t3 = toff + 0.75m
meas tran vout_3 find v(vout) at=$&t3
meas tran pin_3 find v(test_out) at=$&t3
let t4 = toff + 1m
meas tran vout_4 find v(vout) at=$&t4
meas tran pin_4 find v(test_out) at=$&t4
let t5 = toff + 1.25m
meas tran vout_5 find v(vout) at=$&t5
meas tran pin_5 find v(test_out) at=$&t5
let t6 = toff + 1.5m
meas tran vout_6 find v(vout) at=$&t6
meas tran pin_6 find v(test_out) at=$&t6
let t7 = toff + 1.75m
meas tran vout_7 find v(vout) at=$&t7
meas tran pin_7 find v(test_out) at=$&t7
let t8 = toff + 2m
meas tran vout_8 find v(vout) at=$&t8
meas tran pin_8 find v(test_out) at=$&t8
meas tran strobe_end find v(test_strobe) at=$&t8
meas tran sel_out_end find v(xtop.sel_out) at=$&t8
meas tran rail_i avg i(vrail) from=$&t2 to=$&t8
let rail_ua = -1e6*rail_i

let vout_mv_0 = 1e3*vout_0
let vout_mv_1 = 1e3*vout_1
let vout_mv_2 = 1e3*vout_2
let vout_mv_3 = 1e3*vout_3
let vout_mv_4 = 1e3*vout_4
let vout_mv_5 = 1e3*vout_5
let vout_mv_6 = 1e3*vout_6
let vout_mv_7 = 1e3*vout_7
let vout_mv_8 = 1e3*vout_8
let pin_mv_0 = 1e3*pin_0
let pin_mv_1 = 1e3*pin_1
let pin_mv_2 = 1e3*pin_2
let pin_mv_3 = 1e3*pin_3
let pin_mv_4 = 1e3*pin_4
let pin_mv_5 = 1e3*pin_5
let pin_mv_6 = 1e3*pin_6
let pin_mv_7 = 1e3*pin_7
let pin_mv_8 = 1e3*pin_8
let droop_1ms_mv = 1e3*(pin_0 - pin_4)
let droop_2ms_mv = 1e3*(pin_0 - pin_8)
let pin_error_end_mv = 1e3*(pin_8 - vout_8)
let strobe_high_end = strobe_end gt 0.9
let vout_selected_end = sel_out_end gt 0.9
print vout_mv_0 vout_mv_1 vout_mv_2 vout_mv_3 vout_mv_4 vout_mv_5 vout_mv_6 vout_mv_7 vout_mv_8
print pin_mv_0 pin_mv_1 pin_mv_2 pin_mv_3 pin_mv_4 pin_mv_5 pin_mv_6 pin_mv_7 pin_mv_8
print droop_1ms_mv droop_2ms_mv pin_error_end_mv strobe_high_end vout_selected_end rail_ua

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata discharge_screen_trace.txt v(vout) v(test_out) v(test_strobe) v(test_clk)
.endc

.end
