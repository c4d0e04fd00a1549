model_ac: gain, input impedance and tank impedance at every code, for the model's fit
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1
itest 0 out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  alter vsrc acmag = 1
  alter itest acmag = 0
  ac lin 201 800meg 1000meg
  wrdata forward_{$name}.txt v(src) v(xport.mid) v(rfin) v(out)
  destroy all
  alter vsrc acmag = 0
  alter itest acmag = 1
  ac lin 401 750meg 1150meg
  wrdata tank_{$name}.txt v(out)
  destroy all
  let code = code + 1
end
.endc
.end
