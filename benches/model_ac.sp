model_ac: gain of the whole LNA at every code, for the comparison with the model
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  ac lin 201 800meg 1000meg
  wrdata forward_{$name}.txt v(rfin) v(out)
  destroy all
  let code = code + 1
end
.endc
.end
