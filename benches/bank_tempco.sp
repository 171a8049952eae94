Kash load bank with the kit's res_xhigh_po temperature coefficient applied by hand

.include ../design/rectifier_wells.spice
.param amplitude=0.2
.param frequency=100k
.param tstop=1m
.param rload=1.5meg
.csparam tstop={tstop}
.csparam period={1/frequency}

* Body temperature coefficient of the kit's res_xhigh_po at this corner's
* sheet resistance. ngspice drops it, because the body is a voltage-dependent
* resistor, so it is applied to the measured code by hand. The heads, a few
* hundred Ohm a segment, keep their own and are left as simulated.
.param sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam tc1 = {-1.47e-3 - 5e-7*sheet}
.csparam tc2 = 2.7e-6
.csparam sheet_ohms = {sheet}
Btemperature temperature 0 v=temper
Rtemperature temperature 0 1meg

* One bank a code, each driven at about its own reading
Vcode075 out075 0 0.24
Vcode150 out150 0 0.38
Vcode300 out300 0 0.52
Vrail rail 0 {vdd}
Xbank075 out075 0 rail 0 0 load_bank
Xbank150 out150 0 0 rail 0 load_bank
Xbank300 out300 0 0 0 rail load_bank

* Rectifier into the code's resistance, as it reads in test, and into the
* exact code for the shift
Vlinkp link_p 0 sin(0 {amplitude} {frequency})
Vlinkn link_n 0 sin(0 {-amplitude} {frequency})
Rsourcep link_p rf_p 1k
Rsourcen link_n rf_n 1k
Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells
Rload vout 0 {rload}
Cload vout 0 40p

.control
set num_threads=1

* Each code through its switch, as simulated and with the coefficient
op
let temperature_c = v(temperature)
let delta = temperature_c - 25
let factor = 1 + tc1*delta + tc2*delta*delta
let r075_sim = 0.24/(-i(vcode075))
let r150_sim = 0.38/(-i(vcode150))
let r300_sim = 0.52/(-i(vcode300))
let r075_tc = r075_sim*factor
let r150_tc = r150_sim*factor
let r300_tc = r300_sim*factor
let r075_mohm = 1e-6*r075_tc
let r150_mohm = 1e-6*r150_tc
let r300_mohm = 1e-6*r300_tc
let r075_sim_mohm = 1e-6*r075_sim
let r150_sim_mohm = 1e-6*r150_sim
let r300_sim_mohm = 1e-6*r300_sim
let code075_pct = 100*(r075_tc/0.75e6 - 1)
let code150_pct = 100*(r150_tc/1.5e6 - 1)
let code300_pct = 100*(r300_tc/3e6 - 1)
let tc1_ppm = 1e6*tc1
print temperature_c sheet_ohms tc1_ppm factor
print r075_sim_mohm r150_sim_mohm r300_sim_mohm r075_mohm r150_mohm r300_mohm
print code075_pct code150_pct code300_pct
set r075_sim = "$&r075_sim"
set r150_sim = "$&r150_sim"
set r300_sim = "$&r300_sim"
set r075_tc = "$&r075_tc"
set r150_tc = "$&r150_tc"
set r300_tc = "$&r300_tc"
set r075_nominal = 0.75meg
set r150_nominal = 1.5meg
set r300_nominal = 3meg

* Readings into each resistance, the last five link periods
save vout vmid
let t2 = tstop
let t1 = tstop - 5*period
set t1 = "$&t1"
set t2 = "$&t2"
alterparam rload = $r075_nominal
reset
tran 20n $&tstop 0 50n
meas tran vout_075_nominal avg v(vout) from=$t1 to=$t2
meas tran vmid_075_nominal avg v(vmid) from=$t1 to=$t2
set vout_075_nominal = "$&vout_075_nominal"
set vmid_075_nominal = "$&vmid_075_nominal"

alterparam rload = $r075_sim
reset
tran 20n $&tstop 0 50n
meas tran vout_075_sim avg v(vout) from=$t1 to=$t2
meas tran vmid_075_sim avg v(vmid) from=$t1 to=$t2
set vout_075_sim = "$&vout_075_sim"
set vmid_075_sim = "$&vmid_075_sim"

alterparam rload = $r075_tc
reset
tran 20n $&tstop 0 50n
meas tran vout_075_tc avg v(vout) from=$t1 to=$t2
meas tran vmid_075_tc avg v(vmid) from=$t1 to=$t2
set vout_075_tc = "$&vout_075_tc"
set vmid_075_tc = "$&vmid_075_tc"

alterparam rload = $r150_nominal
reset
tran 20n $&tstop 0 50n
meas tran vout_150_nominal avg v(vout) from=$t1 to=$t2
meas tran vmid_150_nominal avg v(vmid) from=$t1 to=$t2
set vout_150_nominal = "$&vout_150_nominal"
set vmid_150_nominal = "$&vmid_150_nominal"

alterparam rload = $r150_sim
reset
tran 20n $&tstop 0 50n
meas tran vout_150_sim avg v(vout) from=$t1 to=$t2
meas tran vmid_150_sim avg v(vmid) from=$t1 to=$t2
set vout_150_sim = "$&vout_150_sim"
set vmid_150_sim = "$&vmid_150_sim"

alterparam rload = $r150_tc
reset
tran 20n $&tstop 0 50n
meas tran vout_150_tc avg v(vout) from=$t1 to=$t2
meas tran vmid_150_tc avg v(vmid) from=$t1 to=$t2
set vout_150_tc = "$&vout_150_tc"
set vmid_150_tc = "$&vmid_150_tc"

alterparam rload = $r300_nominal
reset
tran 20n $&tstop 0 50n
meas tran vout_300_nominal avg v(vout) from=$t1 to=$t2
meas tran vmid_300_nominal avg v(vmid) from=$t1 to=$t2
set vout_300_nominal = "$&vout_300_nominal"
set vmid_300_nominal = "$&vmid_300_nominal"

alterparam rload = $r300_sim
reset
tran 20n $&tstop 0 50n
meas tran vout_300_sim avg v(vout) from=$t1 to=$t2
meas tran vmid_300_sim avg v(vmid) from=$t1 to=$t2
set vout_300_sim = "$&vout_300_sim"
set vmid_300_sim = "$&vmid_300_sim"

alterparam rload = $r300_tc
reset
tran 20n $&tstop 0 50n
meas tran vout_300_tc avg v(vout) from=$t1 to=$t2
meas tran vmid_300_tc avg v(vmid) from=$t1 to=$t2
set vout_300_tc = "$&vout_300_tc"
set vmid_300_tc = "$&vmid_300_tc"
let reading075_mv = 1e3*$vout_075_nominal
let reading150_mv = 1e3*$vout_150_nominal
let reading300_mv = 1e3*$vout_300_nominal
let readingmid_mv = 1e3*$vmid_150_nominal
let shift075_mv = 1e3*($vout_075_tc - $vout_075_nominal)
let shift150_mv = 1e3*($vout_150_tc - $vout_150_nominal)
let shift300_mv = 1e3*($vout_300_tc - $vout_300_nominal)
let shiftmid_mv = 1e3*($vmid_150_tc - $vmid_150_nominal)
let tc_shift075_mv = 1e3*($vout_075_tc - $vout_075_sim)
let tc_shift150_mv = 1e3*($vout_150_tc - $vout_150_sim)
let tc_shift300_mv = 1e3*($vout_300_tc - $vout_300_sim)
let tc_shiftmid_mv = 1e3*($vmid_150_tc - $vmid_150_sim)
print shift075_mv shift150_mv shift300_mv shiftmid_mv
print tc_shift075_mv tc_shift150_mv tc_shift300_mv tc_shiftmid_mv
print reading075_mv reading150_mv reading300_mv readingmid_mv
.endc

.end
