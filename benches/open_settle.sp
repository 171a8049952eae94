Kash open-load settling: vout from the vmid reading at 1.5 MOhm to every load open

.include ../design/rectifier_wells.spice
.include ../design/kash_top_wires.spice
.param amplitude=0.2
.param frequency=100k
.param tclk=40u
* The vmid reading at 1.5 MOhm holds until topen, as the sequencer's OPEN
* step leaves it, and the mux closes on vout two clocks later (CLOSE).
.param topen=2m
.param tclose={topen + 2*tclk}
.param tstop={tclose + 30*tclk}
.csparam tclose={tclose}
.csparam tclk={tclk}
.csparam tstop={tstop}

* link, antiphase, 1 kOhm a side
vlinkp link_p 0 sin(0 {amplitude} {frequency})
vlinkn link_n 0 sin(0 {-amplitude} {frequency})
rsourcep link_p rf_p 1k
rsourcen link_n rf_n 1k

* test rail up, selects as the sequencer drives them, 5 ns edges
vrail vdd_test 0 {vdd}
vbuf_en buf_en 0 {vdd}
v150 sel_150 0 pwl(0 {vdd} {topen} {vdd} {topen + 5n} 0)
vmidsel sel_mid 0 pwl(0 {vdd} {topen} {vdd} {topen + 5n} 0)
voutsel sel_out 0 pwl(0 0 {tclose} 0 {tclose + 5n} {vdd})
v075 sel_075 0 0
v300 sel_300 0 0

* the IP as in kash_top, without the sequencer
xcore rf_p rf_n vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_core
xwells vmid vout 0 cell1_p cell1_n cell2_p cell2_n rectifier_wells
xbank vout 0 sel_075 sel_150 sel_300 load_bank
xmux vdd_test 0 vout vmid sel_out sel_mid bufin test_mux
xbuffer vdd_test 0 bufin test_out test_out ibias buf_en test_buffer
xreference vdd_test 0 ibias bias_reference
xwires vout vmid bufin ibias test_out sel_075 sel_150 sel_300 sel_out sel_mid buf_en 0 kash_top_wires

* loads outside the IP
cload vout 0 40p
ctester test_out 0 100p
rtester test_out 0 1meg

.control
set num_threads=1
save vout test_out
tran 0.1u $&tstop 0 0.2u

* vout over each clock after the mux closes, against the last clock
let last = tstop - tclk
meas tran settled avg v(vout) from=$&last to=$&tstop
meas tran pin_settled avg v(test_out) from=$&last to=$&tstop
let settle_clocks = 0
let k = 0
while k < 29
  let a = tclose + k*tclk
  let b = a + tclk
  meas tran window avg v(vout) from=$&a to=$&b
  if abs(window - settled) > 1m
    let settle_clocks = k + 1
  end
  let k = k + 1
end
let open_mv = 1e3*settled
let pin_open_mv = 1e3*pin_settled
let pin_error_mv = 1e3*(pin_settled - settled)
print open_mv pin_open_mv pin_error_mv settle_clocks
.endc

.end
