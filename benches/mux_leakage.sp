Kash test mux, leakage from vout and vmid with the test rail at 0 V

* field conditions
vrail vdd 0 0
vsel_out sel_out 0 0
vsel_mid sel_mid 0 0
vvout vout 0 0.3
vvmid vmid 0 0.15

xmux vdd 0 vout vmid sel_out sel_mid bufin test_mux

* The buffer's 30/4 um input PMOS, as a gate load with no DC path
cgate bufin 0 1p

.control
set num_threads=1
save vout vmid bufin i(vvout) i(vvmid)

op
let op_na = -1e9*i(vvout)
let op_mid_na = -1e9*i(vvmid)
let op_bufin_mv = 1e3*v(bufin)
print op_na op_mid_na op_bufin_mv
set op_vout = "$&op_na"
set op_vmid = "$&op_mid_na"

* A failed operating point falls back to a short transient and can leave
* bufin off balance, so the figures come from the end of a transient started
* at the same point, and the operating point must agree with them.
tran 10u 3m 0 10u
meas tran i_late avg i(vvout) from=2.5m to=3m
meas tran i_early avg i(vvout) from=2m to=2.5m
meas tran i_mid_late avg i(vvmid) from=2.5m to=3m
meas tran i_mid_early avg i(vvmid) from=2m to=2.5m
meas tran bufin_late avg v(bufin) from=2.5m to=3m
let i_na = -1e9*i_late
let i_mid_na = -1e9*i_mid_late
let drift_na = -1e9*(i_late - i_early)
let drift_mid_na = -1e9*(i_mid_late - i_mid_early)
let bufin_mv = 1e3*bufin_late
let op_gap_na = abs(i_na - ($op_vout)) + abs(i_mid_na - ($op_vmid))
print i_na i_mid_na drift_na drift_mid_na bufin_mv op_gap_na
.endc

.end
