Kash bias reference start-up from a rail ramp

* benches/reference_run.py runs this deck, with each probe of a schematic
* device rewritten to the devices that the simulated netlist has in its place.

.param ramp_us=100
.csparam tread={ramp_us*1u+200u}
.csparam tstep={ramp_us*1u/200}
* Step cap: a two-hundredth of the ramp or a two-thousandth of the run,
* whichever is longer. Ramps of 100 us and more keep 200 steps on the ramp;
* the 1 us ramp keeps ten, with the solver's error control between them,
* and the 200 us wait after it takes 2,000 steps instead of 40,000.
.csparam tmax={max(ramp_us*1u/200, (ramp_us*1u+200u)/2000)}

* Reference resistor at the corner from the kit's sheet resistance and the
* body formula of res_xhigh_po, for w = 0.35 and the four 22 um strips in
* series that layout/bias_reference.tcl draws for l = 88. Keep the two in
* step: the ratio then catches a resistor that is off its design value,
* which a value read back from the run cannot.
.csparam r_reference={sw_sky130_fd_pr__res_xhigh_po_rs*4*(22-0.0592)/(0.35-0.056-0.0672*(0.69-0.35))}

Vrail vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
.include reference_fixture.spice

.control
set num_threads=1
save v(thermal) @r.xreference.xr.rend1[i]
+ @m.xreference.xkick.msky130_fd_pr__pfet_01v8[id] @m.xreference.xsense.msky130_fd_pr__pfet_01v8[id]
tran $&tstep $&tread 0 $&tmax
let iref_t = @r.xreference.xr.rend1[i]
let ikick_t = @m.xreference.xkick.msky130_fd_pr__pfet_01v8[id]
let isense_t = @m.xreference.xsense.msky130_fd_pr__pfet_01v8[id]

* Reading 200 us after the ramp ends
meas tran iref find iref_t at=$&tread
meas tran ikick find ikick_t at=$&tread
meas tran isense find isense_t at=$&tread
meas tran ut find v(thermal) at=$&tread

* Both core NMOS bodies sit on vss, so the expected current is Ut*ln(8)/R
* with no slope factor (n = 1).
let iref_na = iref*1e9
let startup_na = (abs(ikick) + abs(isense))*1e9
let ref_ratio = iref*r_reference/(ut*ln(8))
let r_kohm = r_reference/1000
echo "iref_na = $&iref_na"
echo "startup_na = $&startup_na"
echo "ref_ratio = $&ref_ratio"
echo "r_kohm = $&r_kohm"
.endc

.end
