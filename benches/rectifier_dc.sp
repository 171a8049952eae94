Kash rectifier core, DC output into an exact 1.5 MOhm and 40 pF

.include ../design/rectifier_wells.spice
.param amplitude=0.2
.param frequency=100k
.param tstop=1m
.csparam tstop={tstop}
.csparam period={1/frequency}

* Link, antiphase, 1 kOhm a side
Vlinkp link_p 0 sin(0 {amplitude} {frequency})
Vlinkn link_n 0 sin(0 {-amplitude} {frequency})
Rsourcep link_p rf_p 1k
Rsourcen link_n rf_n 1k

Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells

* Load
Rload vout 0 1.5meg
Cload vout 0 40p

.control
set num_threads=1
save link_p link_n rf_p rf_n vmid vout
tran 20n $&tstop 0 50n

* Last 5 link periods, and the 5 before them for settling
let t2 = tstop
let t1 = tstop - 5*period
let t0 = tstop - 10*period
meas tran vout_late avg v(vout) from=$&t1 to=$&t2
meas tran vout_early avg v(vout) from=$&t0 to=$&t1
meas tran vmid_late avg v(vmid) from=$&t1 to=$&t2

* Power into the core pins, after the source resistors
let pin_inst = v(rf_p)*(v(link_p)-v(rf_p))/1k + v(rf_n)*(v(link_n)-v(rf_n))/1k
let pout_inst = v(vout)*v(vout)/1.5meg
meas tran pin avg pin_inst from=$&t1 to=$&t2
meas tran pout avg pout_inst from=$&t1 to=$&t2

let vout_mv = 1e3*vout_late
let vmid_mv = 1e3*vmid_late
let settle_mv = 1e3*(vout_late - vout_early)
let pin_nw = 1e9*pin
let pout_nw = 1e9*pout
let pce_pct = 100*pout/pin
print vout_mv vmid_mv settle_mv pin_nw pout_nw pce_pct
.endc

.end
