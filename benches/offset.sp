offset: hold and latch trip point, the live input ramped through the detector's output network
.include sg13g2_stdcell.spice
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}

* detector output current: level about 0.35 V, held at 50 to 150 ns,
* then a ramp from 12 to 15 mV below to as far above it over 48 strobes
.param level=110u sweep=37.5m
idet vdd_cal x pwl(0 {level} 200n {level} 210n {level*(1-sweep)} 5010n {level*(1+sweep)})
xfilter x det vss detector_filter
vss vss 0 0

* sample once, then strobe for one 50 ns cycle in two, as long as the search holds it,
* through the buffers of the top level
vsample sample_src 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)
vstrobe strobe_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
xbuf_sample sample sample_src vdd_cal vss sg13g2_buf_1
xinv_sample sample_n sample_src vdd_cal vss sg13g2_inv_1
xbuf_strobe strobe strobe_src vdd_cal vss sg13g2_buf_1
xinv_strobe strobe_n strobe_src vdd_cal vss sg13g2_inv_1
xhold det held sample sample_n vdd_cal vss sample_hold
xlive det live strobe_n strobe vdd_cal vss sample_hold
xlatch live held strobe dec vdd_cal vss strongarm
xbuf_dec dec_out dec vdd_cal vss sg13g2_buf_1

.control
save v(det) v(held) v(dec) v(strobe_src)
tran 50p 5100n 0 50p
meas tran flip when v(dec)=0.6 rise=1 from=210n
* the strobe that decided is the last one to rise before dec
let edge = 225n + 100n * floor((flip - 225n) / 100n)
meas tran det_at find v(det) at=$&edge
meas tran held_at find v(held) at=$&edge
let vos_mv = (det_at - held_at) * 1e3
print vos_mv
.endc
.end
