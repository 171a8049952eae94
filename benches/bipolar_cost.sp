Kash rectifier core with its parasitic bipolars, DC output into 1.5 MOhm and 40 pF

.include ../design/rectifier_wells.spice
.param amplitude=0.2
.param frequency=100k
.param tstop=1m
.param bipolar=1
.csparam tstop={tstop}
.csparam period={1/frequency}

* Link, antiphase, 1 kOhm a side
Vlinkp link_p 0 sin(0 {amplitude} {frequency})
Vlinkn link_n 0 sin(0 {-amplitude} {frequency})
Rsourcep link_p rf_p 1k
Rsourcen link_n rf_n 1k

Xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
Xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells

* Vertical PNPs of the pass devices: p+ emitter, n-well base on the gate,
* substrate collector. m is the drawn p+ area over the kit device's
* 0.68 x 0.68 um emitter, 2.9 um2 on the input strips and 1.45 um2 on hi.
Xpnp1p_in emit1p_in cell1_n pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=6.272
Xpnp1p_hi emit1p_hi cell1_n pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3.136
Xpnp1n_in emit1n_in cell1_p pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=6.272
Xpnp1n_hi emit1n_hi cell1_p pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3.136
Xpnp2p_in emit2p_in cell2_n pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=6.272
Xpnp2p_hi emit2p_hi cell2_n pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3.136
Xpnp2n_in emit2n_in cell2_p pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=6.272
Xpnp2n_hi emit2n_hi cell2_p pnp_sub sky130_fd_pr__pnp_05v5_W0p68L0p68 m=3.136

* Vertical NPNs of the clamp pairs: n+ drain on the input as emitter, the
* isolated p-well on lo as base, the deep n-well on hi as collector. m is the
* 8.7 um2 drain area over the kit device's 1 um2 emitter. The source strips
* sit on lo, which is the base, so they add nothing.
Xnpn1p npn1_c 0 emit1p_n 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=8.7
Xnpn1n npn1_c 0 emit1n_n 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=8.7
Xnpn2p npn2_c vmid emit2p_n 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=8.7
Xnpn2n npn2_c vmid emit2n_n 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=8.7

* Emitters through a switch resistor, so that one deck runs with and without
* the bipolars and keeps its mismatch draw
Re1p_in cell1_p emit1p_in {bipolar > 0.5 ? 1 : 1e15}
Re1p_hi vmid emit1p_hi {bipolar > 0.5 ? 1 : 1e15}
Re1n_in cell1_n emit1n_in {bipolar > 0.5 ? 1 : 1e15}
Re1n_hi vmid emit1n_hi {bipolar > 0.5 ? 1 : 1e15}
Re2p_in cell2_p emit2p_in {bipolar > 0.5 ? 1 : 1e15}
Re2p_hi vout emit2p_hi {bipolar > 0.5 ? 1 : 1e15}
Re2n_in cell2_n emit2n_in {bipolar > 0.5 ? 1 : 1e15}
Re2n_hi vout emit2n_hi {bipolar > 0.5 ? 1 : 1e15}
Re1p_n cell1_p emit1p_n {bipolar > 0.5 ? 1 : 1e15}
Re1n_n cell1_n emit1n_n {bipolar > 0.5 ? 1 : 1e15}
Re2p_n cell2_p emit2p_n {bipolar > 0.5 ? 1 : 1e15}
Re2n_n cell2_n emit2n_n {bipolar > 0.5 ? 1 : 1e15}

* Collector currents: PNPs into the substrate, cell-1 NPNs from vmid,
* cell-2 NPNs from vout
Vpnp_sub pnp_sub 0 0
Vnpn1 vmid npn1_c 0
Vnpn2 vout npn2_c 0

* Load
Rload vout 0 1.5meg
Cload vout 0 40p

.control
set num_threads=1
save vmid vout cell1_p cell1_n cell2_p cell2_n rf_p rf_n i(vpnp_sub) i(vnpn1) i(vnpn2)
let t2 = tstop
let t1 = tstop - 5*period

* The kit's bipolars carry their own well capacitances, which the extraction
* and rectifier_wells already hold, and their own emitter and collector
* junction currents, which the MOS drain and source junctions and the well
* diodes already carry. At ff_hot the kit's pnp_05v5 puts about 6 nA through
* its emitter junction for 50 pA of collector current, so keeping those
* currents would count each junction twice. Only the transport current
* (collector current in forward and reverse) is kept here.
foreach device xpnp1p_in xpnp1p_hi xpnp1n_in xpnp1n_hi xpnp2p_in xpnp2p_hi xpnp2n_in xpnp2n_hi
  foreach setting cje=0 cjc=0 cjs=0 ise=0 isc=0 bf=1e9 br=1e9
    altermod $device:sky130_fd_pr__pnp_05v5_w0p68l0p68_model $setting
  end
end
foreach device xnpn1p xnpn1n xnpn2p xnpn2n
  foreach setting cje=0 cjc=0 cjs=0 ise=0 isc=0 bf=1e9 br=1e9
    altermod $device:sky130_fd_pr__npn_05v5_w1p00l1p00_model $setting
  end
end
tran 20n $&tstop 0 50n

meas tran vout_bipolar avg v(vout) from=$&t1 to=$&t2
meas tran vmid_bipolar avg v(vmid) from=$&t1 to=$&t2
meas tran pnp_sub avg i(vpnp_sub) from=$&t1 to=$&t2
meas tran npn1 avg i(vnpn1) from=$&t1 to=$&t2
meas tran npn2 avg i(vnpn2) from=$&t1 to=$&t2

* Peak forward bias of each emitter junction over the last periods
let pnp_in1_bias = v(cell1_p) - v(cell1_n)
let pnp_in2_bias = v(cell2_p) - v(cell2_n)
let pnp_hi1_bias = v(vmid) - v(cell1_n)
let pnp_hi2_bias = v(vout) - v(cell2_n)
let npn2_bias = v(vmid) - v(cell2_p)
meas tran pnp_in1_peak max pnp_in1_bias from=$&t1 to=$&t2
meas tran pnp_in2_peak max pnp_in2_bias from=$&t1 to=$&t2
meas tran pnp_hi1_peak max pnp_hi1_bias from=$&t1 to=$&t2
meas tran pnp_hi2_peak max pnp_hi2_bias from=$&t1 to=$&t2
meas tran npn1_peak min v(cell1_p) from=$&t1 to=$&t2
meas tran npn2_peak max npn2_bias from=$&t1 to=$&t2

let vout_mv = 1e3*vout_bipolar
let load_na = 1e9*vout_bipolar/1.5meg
let pnp_collector_pa = 1e12*pnp_sub
let npn1_collector_pa = 1e12*npn1
let npn2_collector_pa = 1e12*npn2
let pnp_in_peak_mv = 1e3*pnp_in1_peak
let pnp_in2_peak_mv = 1e3*pnp_in2_peak
let pnp_hi1_peak_mv = 1e3*pnp_hi1_peak
let pnp_hi2_peak_mv = 1e3*pnp_hi2_peak
let npn1_peak_mv = -1e3*npn1_peak
let npn2_peak_mv = 1e3*npn2_peak
print vout_mv load_na pnp_collector_pa npn1_collector_pa npn2_collector_pa
print pnp_in_peak_mv pnp_in2_peak_mv pnp_hi1_peak_mv pnp_hi2_peak_mv npn1_peak_mv npn2_peak_mv
set vout_bipolar_v = "$&vout_bipolar"
set vmid_bipolar_v = "$&vmid_bipolar"

* Same deck with every emitter open
alterparam bipolar=0
reset
foreach device xpnp1p_in xpnp1p_hi xpnp1n_in xpnp1n_hi xpnp2p_in xpnp2p_hi xpnp2n_in xpnp2n_hi
  foreach setting cje=0 cjc=0 cjs=0 ise=0 isc=0 bf=1e9 br=1e9
    altermod $device:sky130_fd_pr__pnp_05v5_w0p68l0p68_model $setting
  end
end
foreach device xnpn1p xnpn1n xnpn2p xnpn2n
  foreach setting cje=0 cjc=0 cjs=0 ise=0 isc=0 bf=1e9 br=1e9
    altermod $device:sky130_fd_pr__npn_05v5_w1p00l1p00_model $setting
  end
end
tran 20n $&tstop 0 50n
meas tran vout_plain avg v(vout) from=$&t1 to=$&t2
meas tran vmid_plain avg v(vmid) from=$&t1 to=$&t2

let vout_plain_mv = 1e3*vout_plain
let cost_mv = 1e3*(vout_plain - $vout_bipolar_v)
let vmid_cost_mv = 1e3*(vmid_plain - $vmid_bipolar_v)
print vout_plain_mv cost_mv vmid_cost_mv
.endc

.end
