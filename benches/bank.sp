bank: tank resonance at every code, with the core biased and the port attached
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0
itest 0 out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  ac lin 1001 650meg 1150meg
  wrdata tank_{$name}.txt v(out)
  destroy all
  let code = code + 1
end
.endc
.end
