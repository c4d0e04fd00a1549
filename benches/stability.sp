stability: two-port impedances of the lna from the pin to the tank at every code
.include sg13g2_stdcell.spice
.include cells/coil.sp
.include cells/bench_fixture.sp
.include cells/halow_lna.sp
.include cells/lna_core.sp
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp
.include benches/static_code.sp

vsup vdd 0 {vdd}
vsup_cal vdd_cal 0 {vdd}
vsup_mix vdd_mix 0 {vdd}
iref vdd ibias 44u

* test currents into both ports, which leave the bias alone
iport1 0 rfin dc 0 ac 1
iport2 0 out dc 0 ac 0
xdut rfin out ibias c3 c2 c1 c0 smp stb en dec vdd vdd_cal 0 halow_lna
xmix out vdd_mix 0 mixer_load

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  alter iport1 ac = 1
  alter iport2 ac = 0
  ac dec 40 10meg 20g
  wrdata port1_{$name}.txt v(rfin) v(out)
  destroy all
  alter iport1 ac = 0
  alter iport2 ac = 1
  ac dec 40 10meg 20g
  wrdata port2_{$name}.txt v(rfin) v(out)
  destroy all
  let code = code + 1
end
.endc
.end
