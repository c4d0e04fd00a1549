power: lna and bias supply with the calibration path off, at code 0 and code 15
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0
.param held_level=0
.ic v(xdut.a)={held_level} v(xdut.b)={held_level}

.control
let worst_power = 0
let ratio = 0
let drawn_0 = 0
let drawn_15 = 0
foreach code 0 15
  alterparam code = $code
  reset
  tran 1n 400n
  meas tran supply avg i(vsup) from=300n to=400n
  meas tran tank avg i(l.xdut.xltank.lcoil) from=300n to=400n
  let power = -supply * @vsup[dc] * 1e3
  if power > worst_power
    let worst_power = power
  end
  let ratio = tank / 44u
  echo mirror_ratio_$code = $&ratio
  let drawn_$code = -supply
  destroy all
end
let power_mw = worst_power
print power_mw

* bank resistors return to the complement of their bit, so code 15 draws what code 0 does
let bank_static_ua = (drawn_15 - drawn_0) * 1e6
print bank_static_ua

* calibration supply with cal_en low, from empty to full holds
let cal_worst = 0
foreach level 0 0.3 0.6
  alterparam held_level = $level
  reset
  tran 1n 400n
  meas tran cal_supply avg i(vsup_cal) from=300n to=400n
  let cal_current = abs(cal_supply) * 1e6
  if cal_current > cal_worst
    let cal_worst = cal_current
  end
  destroy all
end
let cal_off_ua = cal_worst
print cal_off_ua
.endc
.end
