Kash bias reference restart after the rail drops to 0 V

* benches/reference_run.py runs this deck, with each probe of a schematic
* device rewritten to the devices that the simulated netlist has in its place.

* Rail up in 100 us, down in 100 us at 400 us, 1 ms at 0 V, up again
* from 1.5 ms, read 200 us after the second ramp ends
.param tdown=400u thold=1m ramp=100u
.csparam tread={tdown+thold+3*ramp+200u}
.csparam tfirst={tdown}

Vrail vdd 0 pwl(0 0 {ramp} {vdd} {tdown} {vdd} {tdown+ramp} 0
+ {tdown+ramp+thold} 0 {tdown+thold+2*ramp} {vdd})
.include reference_fixture.spice

.control
set num_threads=1
save v(xreference.kick) @r.xreference.xr.rend1[i]
+ @m.xreference.xkick.msky130_fd_pr__pfet_01v8[id] @m.xreference.xsense.msky130_fd_pr__pfet_01v8[id]
tran 0.5u $&tread
let iref_t = @r.xreference.xr.rend1[i]
let ikick_t = @m.xreference.xkick.msky130_fd_pr__pfet_01v8[id]
let isense_t = @m.xreference.xsense.msky130_fd_pr__pfet_01v8[id]

meas tran iref_first find iref_t at=$&tfirst
meas tran iref find iref_t at=$&tread
meas tran ikick find ikick_t at=$&tread
meas tran isense find isense_t at=$&tread
let iref_first_na = iref_first*1e9
let iref_na = iref*1e9
let startup_na = (abs(ikick) + abs(isense))*1e9
echo "iref_first_na = $&iref_first_na"
echo "iref_na = $&iref_na"
echo "startup_na = $&startup_na"
.endc

.end
