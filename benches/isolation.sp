* isolation: test path with the test rail at 0 V, leakage from vout and vmid

.param vout_v=0.3 vmid_v=0.15

* field conditions
* The rail is held at 0 V and every sequencer output is tied to ground, as an
* unpowered sequencer leaves them.
vrail vdd_test 0 0
vvout vout 0 {vout_v}
vvmid vmid 0 {vmid_v}

* test path, wired as in kash_top
xbank vout 0 0 0 0 load_bank
xmux vdd_test 0 vout vmid 0 0 bufin test_mux
xbuffer vdd_test 0 bufin test_out test_out ibias 0 test_buffer
xreference vdd_test 0 ibias bias_reference

* tester load
cload test_out 0 100p
rload test_out 0 1meg

.control
set num_threads=1
op
let i_vout = -i(vvout)*1e9
let i_vmid = -i(vvmid)*1e9
echo "i_na = $&i_vout"
echo "i_mid_na = $&i_vmid"
.endc

.end
