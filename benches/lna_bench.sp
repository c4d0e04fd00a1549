* supplies, 50 ohm port and mixer load around the whole circuit
.include sg13g2_stdcell.spice
.include cells/coil.sp
.include cells/bench_fixture.sp
.include cells/halow_lna.sp
.include cells/lna_core.sp
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup vdd 0 {vdd}
vsup_cal vdd_cal 0 {vdd}
vsup_mix vdd_mix 0 {vdd}
iref vdd ibias 44u

xport src rfin 0 rf_port
xdut rfin out ibias c3 c2 c1 c0 smp stb en dec vdd vdd_cal 0 halow_lna
xmix out vdd_mix 0 mixer_load
