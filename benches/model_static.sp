model_static: ac and detector level of the model at every code and resonance position, noise at the best code
.include cells/bench_fixture.sp
.include benches/model_card.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1
* holds and latch idle; their pins are grounded here rather than taken from the code source
nmodel rfin out c3 c2 c1 c0 0 0 0 det a b dec halow_lna_model
.param best=0
.csparam best={best}

.control
pre_osdi build/model/halow_lna.osdi
set wr_singlescale
set wr_vecnames

* resonance positions over one lsb, the bank's fixed part raised by a fifth of a unit at a time
let place = 0
while place < 5
  let position = place / 5
  let code = 0
  while code < 16
    alterparam position = $&position
    alterparam code = $&code
    reset
    set slot = $&place
    set name = $&code
    op
    echo det_{$slot}_{$name} = $&v(det)
    destroy all
    ac lin 201 800meg 1000meg
    wrdata model_forward_{$slot}_{$name}.txt v(rfin) v(out)
    destroy all
    let code = code + 1
  end
  let place = place + 1
end

alterparam position = 0
alterparam code = $&best
reset
ac lin 68 863meg 930meg
wrdata model_gain.txt v(src) v(out)
noise v(out) vsrc lin 68 863meg 930meg
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
