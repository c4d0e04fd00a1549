stability: two-port impedances of the lna from the pin to the tank at every code
.include benches/lna_bench.sp
.include benches/static_code.sp

* test currents into both ports, which leave the bias alone
iport1 0 rfin dc 0 ac 1
iport2 0 out dc 0 ac 0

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
