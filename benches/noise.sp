noise: noise figure at the best code and its neighbours
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* best code at the centre
let best = 0
let best_gain = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 900meg 900meg
  let gain = mag(v(out) / v(rfin))
  if gain > best_gain
    let best_gain = gain
    let best = code
  end
  destroy all
  let code = code + 1
end
echo best_code = $&best

* noise at the codes that calibration may choose
let code = best - 1
while code <= best + 1
  if code >= 0 & code <= 15
    alterparam code = $&code
    reset
    set name = $&code
    ac lin 68 863meg 930meg
    wrdata gain_{$name}.txt v(src) v(out)
    noise v(out) vsrc lin 68 863meg 930meg
    setplot noise1
    wrdata noise_{$name}.txt onoise_spectrum
    destroy all
  end
  let code = code + 1
end
.endc
.end
