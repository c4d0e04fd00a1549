* supplies, reference and mixer load around the whole circuit; each bench adds its own input
.include sg13g2_stdcell.spice
.include cells/coil.sp
.include cells/bench_fixture.sp
.include cells/halow_lna.sp
.include cells/lna_core.sp
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

* startup=1 ramps the supplies and the reference from zero over the first 100 ns;
* the dc values serve the operating point of the small-signal benches
.param startup=0
vsup vdd 0 dc {vdd} pwl(0 {vdd*(1-startup)} 100n {vdd})
vsup_cal vdd_cal 0 dc {vdd} pwl(0 {vdd*(1-startup)} 100n {vdd})
vsup_mix vdd_mix 0 dc {vdd} pwl(0 {vdd*(1-startup)} 100n {vdd})
iref vdd ibias dc 44u pwl(0 {44u*(1-startup)} 100n 44u)

xdut rfin out ibias c3 c2 c1 c0 ta tb stb en dec vdd vdd_cal 0 halow_lna
xmix out vdd_mix 0 mixer_load
