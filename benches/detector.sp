detector: the largest code step, its tracking hold through the search's sequence, and the rise and ripple at the best code
.include benches/lna_bench.sp

xport src rfin 0 rf_port
* -25 dbm available at the port
vsrc src 0 dc 0 ac 1 sin(0 35.57m 900meg)

* the two codes of the largest level step, then the best code once the step has settled
.func bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}
.param best=0 first=0 second=0
vc0 c0 0 pwl(0 {vdd*bit(first,0)} 250n {vdd*bit(first,0)} 250.1n {vdd*bit(second,0)} 600n {vdd*bit(second,0)} 600.1n {vdd*bit(best,0)})
vc1 c1 0 pwl(0 {vdd*bit(first,1)} 250n {vdd*bit(first,1)} 250.1n {vdd*bit(second,1)} 600n {vdd*bit(second,1)} 600.1n {vdd*bit(best,1)})
vc2 c2 0 pwl(0 {vdd*bit(first,2)} 250n {vdd*bit(first,2)} 250.1n {vdd*bit(second,2)} 600n {vdd*bit(second,2)} 600.1n {vdd*bit(best,2)})
vc3 c3 0 pwl(0 {vdd*bit(first,3)} 250n {vdd*bit(first,3)} 250.1n {vdd*bit(second,3)} 600n {vdd*bit(second,3)} 600.1n {vdd*bit(best,3)})

* calibration path on, driven as the search drives it: hold a tracks the first code from
* the start wait to its strobe, hold b tracks the second code from its step to its
* strobe, and then the best code from 600 ns on. Hold b first tracks the first code
* beside a, so that it opens onto det from the level of the code before, as the hold that
* lost the last comparison does, and not from whatever its operating point left on it
ven en 0 {vdd}
vta ta 0 pwl(0 0 50n 0 50.1n {vdd} 200n {vdd} 200.1n 0)
vtb tb 0 pwl(0 0 50n 0 50.1n {vdd} 200n {vdd} 200.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0 600n 0 600.1n {vdd})
vstb stb 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 350n 0 350.1n {vdd} 400n {vdd} 400.1n 0)

.csparam half={vdd/2}

.control
* tank swing at every code, from the small-signal gain
let swing = vector(16)
let code = 0
while code < 16
  alterparam first = $&code
  reset
  ac lin 1 900meg 900meg
  let gain = mag(v(out))
  let swing[code] = gain
  destroy all
  let code = code + 1
end
let best = 0
let step = 0
let first = 0
let code = 0
while code < 16
  if swing[code] > swing[best]
    let best = code
  end
  if code < 15
    let change = abs(swing[code + 1]^2 - swing[code]^2)
    if change > step
      let step = change
      let first = code
    end
  end
  let code = code + 1
end
let second = first + 1
echo best_code = $&best
echo step_codes = $&first $&second

alterparam best = $&best
alterparam first = $&first
alterparam second = $&second
reset
save v(xdut.det) v(xdut.b) v(xdut.latch_clk)

* trapezoidal, since gear damps the tone at this step: at ss, 85 C the rise read 422.8 mV
* with gear at 20 ps and 429.3 mV at 10 ps, and 429.9 and 430.2 mV with trap at 20 and 10 ps
option method=trap
tran 20p 900n 0 20p
meas tran idle find v(xdut.det) at=1n
meas tran before avg v(xdut.det) from=190n to=200n
* the level that the search takes as settled is det over the 5 ns before the strobe
meas tran early avg v(xdut.det) from=345n to=350n
meas tran late avg v(xdut.det) from=580n to=590n
* hold b opens behind the gates as the strobe rises at 350 ns, and the latch fires a delay
* cell later, which kicks both holds alike
meas tran b_open find v(xdut.b) at=350n
meas tran fire when v(xdut.latch_clk)=$&half rise=2
meas tran b_after find v(xdut.b) at=$&fire
meas tran level avg v(xdut.det) from=850n to=900n
meas tran top max v(xdut.det) from=850n to=900n
meas tran bottom min v(xdut.det) from=850n to=900n
let rise_mv = (level - idle) * 1e3
let ripple_mv = (top - bottom) * 1e3
let step_mv = abs(late - before) * 1e3
let settle_mv = abs(late - early) * 1e3
let acquire_mv = abs(b_open - early) * 1e3
let pedestal_mv = abs(b_after - b_open) * 1e3
print rise_mv ripple_mv step_mv settle_mv acquire_mv pedestal_mv
.endc
.end
