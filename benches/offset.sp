offset: hold and latch trip point on the search's sequence, det stepped through hold A's level
.include sg13g2_stdcell.spice
.include cells/detector.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}
vss vss 0 0

* det through the detector's output network, held at level while A tracks, then one step
* a code from 7.5 steps below level to 7.5 above, 16 codes in all, so that the ramp spans
* the offset limit of 6 mV. The current that gives level is found from an operating point
* before the transient.
.param level=0.45 step=0.8m current=200u
vlevel level_ref 0 {level}
vcurrent current_ref 0 {current}
vramp ramp 0 pwl(0 0 350n 0
+ 351n {-7.5*step} 500n {-7.5*step} 501n {-6.5*step} 650n {-6.5*step} 651n {-5.5*step}
+ 800n {-5.5*step} 801n {-4.5*step} 950n {-4.5*step} 951n {-3.5*step} 1100n {-3.5*step}
+ 1101n {-2.5*step} 1250n {-2.5*step} 1251n {-1.5*step} 1400n {-1.5*step} 1401n {-0.5*step}
+ 1550n {-0.5*step} 1551n {0.5*step} 1700n {0.5*step} 1701n {1.5*step} 1850n {1.5*step}
+ 1851n {2.5*step} 2000n {2.5*step} 2001n {3.5*step} 2150n {3.5*step} 2151n {4.5*step}
+ 2300n {4.5*step} 2301n {5.5*step} 2450n {5.5*step} 2451n {6.5*step} 2600n {6.5*step}
+ 2601n {7.5*step})
bdet vdd_cal x i={current}*(1+v(ramp)/{level})
xfilter x det vss detector_filter

* the search's outputs: A tracks and is strobed once, then every code is three cycles,
* B tracking from the code step to its strobe
vtrack_a track_a 0 pwl(0 0 50n 0 50.1n {vdd} 300n {vdd} 300.1n 0)
vtrack_b track_b 0 pulse(0 {vdd} 350n 100p 100p 99.9n 150n)
vstrobe strobe 0 pulse(0 {vdd} 300n 100p 100p 49.9n 150n)

* gates of the top level
xdly_strobe1 strobe_late strobe vdd_cal vss sg13g2_dlygate4sd3_1
xdly_strobe2 strobe_later strobe_late vdd_cal vss sg13g2_dlygate4sd3_1
xbuf_strobe latch_clk strobe_late vdd_cal vss sg13g2_buf_1
xnor_a a_track strobe_later track_a vdd_cal vss sg13g2_nor2b_1
xnand_a a_hold strobe_later track_a vdd_cal vss sg13g2_nand2b_1
xnor_b b_track strobe_later track_b vdd_cal vss sg13g2_nor2b_1
xnand_b b_hold strobe_later track_b vdd_cal vss sg13g2_nand2b_1
xhold_a det a a_track a_hold vdd_cal vss sample_hold
xhold_b det b b_track b_hold vdd_cal vss sample_hold
xlatch a b latch_clk dec_p vdd_cal vss strongarm
xbuf_dec dec dec_p vdd_cal vss sg13g2_buf_1

* both holds start near level, as after the search's earlier codes
.ic v(a)={level} v(b)={level}

.control
* current for level, two passes for the load resistor's voltage coefficient
op
let current = v(current_ref) * v(level_ref) / v(det)
alterparam current = $&current
reset
op
let current = v(current_ref) * v(level_ref) / v(det)
alterparam current = $&current
reset
destroy all

* the transient at a tenth of the configuration's reltol: both holds float, and the
* Newton residual, 93 uV at 0.93 V with 1e-4, stays on them as charge. The operating
* points above keep 1e-4, at which they converge
option reltol=1e-5

* the run ends at the first fall of dec after the first code on B, which A must win; a
* trip outside the ramp leaves no figure
save v(det) v(dec) v(dec_p) v(latch_clk) v(vdd_cal)
stop when time > 500n
tran 50p 2750n 0 200p
meas tran first_code find v(dec) at=499n
let half = v(vdd_cal)[0] / 2
let low = 0.3 * v(vdd_cal)[0]
if first_code < half
  echo trip below the ramp
  quit 1
end
delete all
stop when v(dec) < $&low
resume
meas tran flip when v(dec)=$&half fall=1 from=500n

* code of the trip, its strobe and the one before
let code = floor((flip - 350n) / 150n) + 1
let strobe_at = 350n + 150n * (code - 1) + 100n
let strobe_before = strobe_at - 150n
meas tran det_at find v(det) at=$&strobe_at
meas tran det_before find v(det) at=$&strobe_before
meas tran det_kept find v(det) at=300n
let vos_mv = ((det_at + det_before) / 2 - det_kept) * 1e3
print vos_mv

* decision at the trip, from the latch clock to its output
meas tran clock_rise when v(latch_clk)=$&half rise=1 from=$&strobe_at
meas tran decided when v(dec_p)=$&half fall=1 from=$&strobe_at
let decision_ns = (decided - clock_rise) * 1e9
print decision_ns
.endc
.end
