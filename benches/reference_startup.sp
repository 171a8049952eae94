Kash bias reference alone: start-up, its output current after a rail ramp

.param ramp_us=1
.csparam tread={ramp_us*1u+200u}
.csparam tstep={ramp_us*1u/200}
* Step cap: a two-hundredth of the ramp or a two-thousandth of the run,
* whichever is longer. Ramps of 100 us and more keep 200 steps on the ramp;
* the 1 us ramp keeps ten, with the solver's error control between them,
* and the 200 us wait after it takes 2,000 steps instead of 40,000.
.csparam tmax={max(ramp_us*1u/200, (ramp_us*1u+200u)/2000)}

Vrail vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
Xreference vdd 0 ibias bias_reference

* Diode load as in test_buffer, through a 0 V source that reads the output
Vsense ibias load 0
xnb load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
save vdd ibias i(vsense)
tran $&tstep $&tread 0 $&tmax

* Reading 200 us after the ramp ends
meas tran iref find i(vsense) at=$&tread
let iref_na = iref*1e9
echo "iref_na = $&iref_na"
.endc

.end
