Kash test buffer alone, phase margin with the loop opened at inn

.param vin=0.05

Vrail vdd 0 {vdd}
Ren en vdd 50
Vinput input 0 {vin}
Rinput input inp 1k

* The reference's 100 nA, ideal
Ibias vdd ibias 100n

Xbuffer vdd 0 inp inn out ibias en test_buffer

* Tester load
Cload out 0 100p
Rload out 0 1meg

* Loop break
* The inductor closes the loop at DC only and the capacitor drives inn from
* the probe at every frequency of the sweep, so the loop gain is -out/inn.
Lbreak out inn 1T
Cinject inn probe 1T
Vprobe probe 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(inn) v(inp)
op

* The sweep means nothing unless the follower holds in the operating point.
let follow = v(out) - v(inp)
if abs(follow) > 0.01
  echo "error: follower off by $&follow V in the operating point"
  quit 1
end

ac dec 20 0.01 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf < 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end
meas ac phase_at_ugf find loop_phase at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf/1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc

.end
