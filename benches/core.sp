core: voltage gain of the drawn core alone at code 8, coils, port and mixer load attached
.include cells/coil.sp
.include cells/bench_fixture.sp
.include cells/lna_core.sp

.func bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}
.param code=8

vsup vdd 0 {vdd}
vsup_mix vdd_mix 0 {vdd}
iref vdd ibias 44u

* static code, true and complement
vb0 b0 0 {vdd*bit(code, 0)}
vb1 b1 0 {vdd*bit(code, 1)}
vb2 b2 0 {vdd*bit(code, 2)}
vb3 b3 0 {vdd*bit(code, 3)}
vbn0 bn0 0 {vdd*(1 - bit(code, 0))}
vbn1 bn1 0 {vdd*(1 - bit(code, 1))}
vbn2 bn2 0 {vdd*(1 - bit(code, 2))}
vbn3 bn3 0 {vdd*(1 - bit(code, 3))}

vsrc src_port 0 dc 0 ac 1
xport src_port rfin 0 rf_port
xlg rfin gate coil l=17n
xls src 0 coil l=5.7n
xltank vdd out coil l=15n
xdut gate src out vdd 0 ibias b0 b1 b2 b3 bn0 bn1 bn2 bn3 lna_core
xmix out vdd_mix 0 mixer_load

.control
ac lin 135 863meg 930meg
meas ac out_db find vdb(out) at=900meg
meas ac in_db find vdb(rfin) at=900meg
let gain = out_db - in_db
echo "gain_900_db = $&gain"
let band = vdb(out) - vdb(rfin)
let worst = minimum(band)
echo "gain_band_min_db = $&worst"
.endc
.end
