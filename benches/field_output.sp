Kash as drawn in the field, DC output into an exact 1.5 MOhm and 40 pF

.param amplitude=0.2
.param frequency=100k
.param tstop=1m
.csparam tstop={tstop}
.csparam period={1/frequency}

* Link, antiphase, 1 kOhm a side
vlinkp link_p 0 sin(0 {amplitude} {frequency})
vlinkn link_n 0 sin(0 {-amplitude} {frequency})
rsourcep link_p rf_p 1k
rsourcen link_n rf_n 1k

* No tester: rail and controls at 0 V
vrail vdd_test 0 0
vclk clk_source 0 0
rclk clk_source test_clk 50
vreset reset_source 0 0
rreset reset_source test_rst_n 50
vstart start_source 0 0
rstart start_source test_start 50

xtop rf_p rf_n vout 0 vdd_test test_clk test_rst_n test_start test_out test_strobe test_done kash_top

* Load
rload vout 0 1.5meg
cload vout 0 40p

.control
set num_threads=1
save link_p link_n rf_p rf_n vout xtop.vmid test_out i(vrail)
* The system testbench's step limit and tolerance: on the extracted IP at tt
* they gave 380.32 mV in 4 min, where a 50 ns limit at reltol=1e-3 gave
* 379.95 mV in 17 min.
tran 0.1u $&tstop 0 0.2u

* Last 5 link periods, and the 5 before them for settling
let t2 = tstop
let t1 = tstop - 5*period
let t0 = tstop - 10*period
meas tran vout_late avg v(vout) from=$&t1 to=$&t2
meas tran vout_early avg v(vout) from=$&t0 to=$&t1
meas tran vmid_late avg v(xtop.vmid) from=$&t1 to=$&t2
meas tran pin_late avg v(test_out) from=$&t1 to=$&t2

let vout_mv = 1e3*vout_late
let vmid_mv = 1e3*vmid_late
let settle_mv = 1e3*(vout_late - vout_early)
let test_out_mv = 1e3*pin_late
print vout_mv vmid_mv settle_mv test_out_mv
.endc

.end
