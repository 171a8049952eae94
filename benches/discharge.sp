Kash rectifier core, discharge of vout with the link idle

.include ../design/rectifier_wells.spice
.param vhold=0.16

* Idle link, still 1 kOhm a side
Vlinkp link_p 0 0
Vlinkn link_n 0 0
Rsourcep link_p rf_p 1k
Rsourcen link_n rf_n 1k

Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells

* Output held, no load
Vhold vout 0 {vhold}

.control
set num_threads=1
save vmid vout i(vhold)

* Operating point
op
let op_na = -1e9*i(vhold)
let op_vmid_mv = 1e3*v(vmid)
print op_na op_vmid_mv

* A failed operating point falls back to a short transient and can leave the
* 20 pF nodes off balance, so we confirm it with a transient from the same
* start and take the figure from its end.
tran 10u 3m 0 10u
meas tran i_late avg i(vhold) from=2.5m to=3m
meas tran i_early avg i(vhold) from=2m to=2.5m
meas tran vmid_late avg v(vmid) from=2.5m to=3m
let i_na = -1e9*i_late
let drift_na = -1e9*(i_late - i_early)
let vmid_mv = 1e3*vmid_late
print i_na drift_na vmid_mv
.endc

.end
