offset: hold and latch trip point, the live input ramped through the detector's output network
.include sg13g2_stdcell.spice
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}

* detector output current: level about 0.35 V, held at 50 to 150 ns, then a ramp from
* 2.5% below it to 3.5% above over 32 strobes, 0.6 to 0.75 mV a strobe by corner. The
* held level creeps up about 0.1 mV a strobe with the latch's kick, so the ramp reaches
* further above; it covers an offset from -8 to +7 mV or more, over 1.5 times the worst
* mean plus 3 sigma (4.28 mV). The trip is taken midway between the last strobe below
* and the first above, so the step adds about 0.2 mV in quadrature to a sigma near
* 1.1 mV and no bias.
.param level=220u down=25m up=35m
idet vdd_cal x pwl(0 {level} 200n {level} 210n {level*(1-down)} 3410n {level*(1+up)})
xfilter x det vss detector_filter
vss vss 0 0

* sample once, then strobe for one 50 ns cycle in two, as long as the search holds it,
* through the gates of the top level
vsample sample_src 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0)
vstrobe strobe_src 0 pulse(0 {vdd} 225n 100p 100p 49.9n 100n)
xbuf_strobe strobe strobe_src vdd_cal vss sg13g2_buf_1
xdly_strobe strobe_late strobe_src vdd_cal vss sg13g2_dlygate4sd3_1
xdly_sample1 sample_mid sample_src vdd_cal vss sg13g2_dlygate4sd3_1
xdly_sample2 sample_late sample_mid vdd_cal vss sg13g2_dlygate4sd3_1
xnor_live live_track strobe_src strobe_late sample_src sample_late vdd_cal vss sg13g2_nor4_1
xinv_live live_hold live_track vdd_cal vss sg13g2_inv_1
xnor_held held_track strobe_late sample_src vdd_cal vss sg13g2_nor2b_1
xnand_held held_hold strobe_late sample_src vdd_cal vss sg13g2_nand2b_1
xhold det held held_track held_hold vdd_cal vss sample_hold
xlive det live live_track live_hold vdd_cal vss sample_hold
xlatch live held strobe dec vdd_cal vss strongarm
xbuf_dec dec_out dec vdd_cal vss sg13g2_buf_1

.control
save v(det) v(held) v(dec)
* the run ends at the first rise of dec after the first strobe; a trip below the start of
* the ramp gives no rise and fails the measure
stop when time > 310n
tran 50p 3500n 0 50p
delete all
stop when v(dec) > 0.7
resume
meas tran flip when v(dec)=0.6 rise=1 from=310n
* the strobe that decided is the last one to rise before dec
let edge = 225n + 100n * floor((flip - 225n) / 100n)
let below = edge - 100n
meas tran det_at find v(det) at=$&edge
meas tran det_below find v(det) at=$&below
meas tran held_at find v(held) at=$&edge
let vos_mv = ((det_at + det_below) / 2 - held_at) * 1e3
print vos_mv
.endc
.end
