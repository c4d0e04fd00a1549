ac: gain, input reflection and reverse gain at every code
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1

* reverse port, open for the forward runs
xcout out p2 cap_cmim w=100u l=100u
rout p2 src2 1e9 noisy=0
vsrc2 src2 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code

  alter vsrc ac = 1
  alter vsrc2 ac = 0
  alter rout = 1e9
  ac lin 135 863meg 930meg
  wrdata forward_{$name}.txt v(src) v(rfin) v(out) v(xport.mid)
  destroy all

  alter vsrc ac = 0
  alter vsrc2 ac = 1
  alter rout = 50
  ac lin 135 863meg 930meg
  wrdata reverse_{$name}.txt v(src2) v(xport.mid)
  destroy all

  let code = code + 1
end
.endc
.end
