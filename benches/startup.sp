startup: calibration supply current at the search's first strobe over its settled value, from a supply ramp with no tone
.include benches/lna_bench.sp
.param startup=1

xport src rfin 0 rf_port
vsrc src 0 dc 0

* code and search outputs static
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vta ta 0 0
vtb tb 0 0
vstb stb 0 0

* cal_en through 50 ohm, 100 ps edge
.param enable=1u
ven en_src 0 pwl(0 0 {enable} 0 {enable+100p} {vdd})
ren en_src en 50

.param step=1n
.csparam step={step}
.csparam off_at={enable-10n}
.csparam strobe_at={enable+300n}
.csparam settled_at=3u

.control
save i(vsup_cal)
tran $&step $&settled_at 0 $&step

* the current has no ripple without a tone, so each value is read at its instant
let off = 1
let early = 1
let settled = 1
meas tran off find i(vsup_cal) at=$&off_at
meas tran early find i(vsup_cal) at=$&strobe_at
meas tran settled find i(vsup_cal) at=$&settled_at

* a failed measure keeps the value set before it
if off > 0.5 | early > 0.5 | settled > 0.5
  echo a measure failed
  quit 1
end

* a reference that never starts also gives a ratio near one
if settled > -10 * abs(off)
  echo the reference did not start
  quit 1
end

let current_ratio = early / settled
let settled_ua = -settled * 1e6
print current_ratio settled_ua
.endc
.end
