iip3: two tones at 899 and 901 MHz, -35 dBm each, at the best code
.include benches/lna_bench.sp
.include benches/static_code.sp

* open-circuit peak of each tone for -35 dbm available into 50 ohm
.param tone=11.25m
xport src rfin 0 rf_port
vsrc src tone2 dc 0 ac 1 sin(0 {tone} 899meg)
vtone2 tone2 0 dc 0 sin(0 {tone} 901meg)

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

alterparam code = $&best
reset
save v(out)
tran 20p 1.2u 0 20p
wrdata tones.txt v(out)
.endc
.end
