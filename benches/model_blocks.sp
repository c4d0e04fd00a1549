model_blocks: lna_core alone at its operating point, the load on out and the rf port, for the model's fit
.include cells/bench_fixture.sp
.include cells/lna_core.sp
.include cells/detector.sp

* coil series resistances for the dc feeds, and the port terminations, from the model bench
.param r_src=4 r_out=10.6 code=0 open=1e12 sense=1m
.param short={open}
.csparam sense={sense}
.func bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}

vsup vdd 0 dc {vdd}
vsup_cal vdd_cal 0 dc {vdd}
vsup_mix vdd_mix 0 dc {vdd}
iref vdd ibias dc 44u

* core alone, its bank driven as the code buffers drive it
xcore gate src out vdd 0 ibias b0 b1 b2 b3 bn0 bn1 bn2 bn3 lna_core
vb0 b0 0 {vdd*bit(code, 0)}
vb1 b1 0 {vdd*bit(code, 1)}
vb2 b2 0 {vdd*bit(code, 2)}
vb3 b3 0 {vdd*bit(code, 3)}
vbn0 bn0 0 {vdd*(1 - bit(code, 0))}
vbn1 bn1 0 {vdd*(1 - bit(code, 1))}
vbn2 bn2 0 {vdd*(1 - bit(code, 2))}
vbn3 bn3 0 {vdd*(1 - bit(code, 3))}

* src and out fed at dc through ideal chokes and the coils' resistance. each port takes
* a test current in turn, and for the noise run every port is shorted through an ideal
* dc block
lfeed_src src feed_src 1
rfeed_src feed_src 0 {r_src} noisy=0
lfeed_out out feed_out 1
rfeed_out feed_out vdd {r_out} noisy=0
igate 0 gate dc 0 ac 0
isrc 0 src dc 0 ac 0
iout 0 out dc 0 ac 0
cshort_gate gate short_gate 1
rshort_gate short_gate 0 {short} noisy=0
cshort_src src short_src 1
rshort_src short_src 0 {short} noisy=0
cshort_out out sense 1
rshort_out sense 0 {short} noisy=0

* what hangs on out besides the core: the detector with cal_en low and the mixer load
vload load 0 dc {vdd} ac 0
xdetector load det_off vdd_cal 0 en en_n detector
ven en 0 dc 0
ven_n en_n 0 dc {vdd}
xmix load vdd_mix 0 mixer_load

* the rf port alone, its far end shorted
vport port_src 0 dc 0 ac 0
xport port_src port_end 0 rf_port
vport_end port_end 0 dc 0

.control
set wr_singlescale
set wr_vecnames

alter vload acmag = 1
alter vport acmag = 1
ac lin 401 750meg 1150meg
wrdata load.txt i(vload) i(vport)
destroy all
alter vload acmag = 0
alter vport acmag = 0

let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  alter igate acmag = 1
  ac lin 401 750meg 1150meg
  wrdata gate_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter igate acmag = 0
  alter isrc acmag = 1
  ac lin 401 750meg 1150meg
  wrdata src_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter isrc acmag = 0
  alter iout acmag = 1
  ac lin 401 750meg 1150meg
  wrdata out_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter iout acmag = 0
  let code = code + 1
end

* short-circuit noise current at out, read across the sense resistor
alterparam short = $&sense
let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  noise v(sense) igate lin 1 900meg 900meg
  setplot noise1
  wrdata noise_{$name}.txt onoise_spectrum
  destroy all
  let code = code + 1
end
.endc
.end
