Kash test buffer DC error through the mux, unity gain

.param vlo=0.05 vhi=0.3

* Tester rail and selects
Vrail vdd 0 pwl(0 0 1u {vdd})
Rsel_out sel_out vdd 50
Rsel_mid sel_mid 0 50
Ren en vdd 50

* vout as a staircase of eleven levels from vlo to vhi, 100 us a level
* The first level is held 300 us while the reference starts and the loop settles.
Vsweep sweep 0 pwl(0 {vlo} 300u {vlo}
+ 301u {vlo+0.1*(vhi-vlo)} 400u {vlo+0.1*(vhi-vlo)} 401u {vlo+0.2*(vhi-vlo)} 500u {vlo+0.2*(vhi-vlo)}
+ 501u {vlo+0.3*(vhi-vlo)} 600u {vlo+0.3*(vhi-vlo)} 601u {vlo+0.4*(vhi-vlo)} 700u {vlo+0.4*(vhi-vlo)}
+ 701u {vlo+0.5*(vhi-vlo)} 800u {vlo+0.5*(vhi-vlo)} 801u {vlo+0.6*(vhi-vlo)} 900u {vlo+0.6*(vhi-vlo)}
+ 901u {vlo+0.7*(vhi-vlo)} 1000u {vlo+0.7*(vhi-vlo)} 1001u {vlo+0.8*(vhi-vlo)} 1100u {vlo+0.8*(vhi-vlo)}
+ 1101u {vlo+0.9*(vhi-vlo)} 1200u {vlo+0.9*(vhi-vlo)} 1201u {vhi})
Rsweep sweep vout 1k
Vmid mid_source 0 0.15
Rmid mid_source vmid 1k

Xreference vdd 0 ibias bias_reference
Xmux vdd 0 vout vmid sel_out sel_mid bufin test_mux
Xbuffer vdd 0 bufin out out ibias en test_buffer

* Tester load
Cload out 0 100p
Rload out 0 1meg

.control
set num_threads=1
save v(out) v(vout)
tran 1u 1300u

* Error at the end of each level
let error = v(out) - v(vout)
let worst = 0
let levels = 0
foreach t 299u 399u 499u 599u 699u 799u 899u 999u 1099u 1199u 1299u
  let level_error = 1e9
  meas tran level_error find error at=$t
  if abs(level_error) > worst
    let worst = abs(level_error)
  end
  if abs(level_error) < 1
    let levels = levels + 1
  end
end
if levels < 11
  echo "error: only $&levels levels read"
  quit 1
end
let error_mv = worst*1000
echo "error_mv = $&error_mv"
.endc

.end
