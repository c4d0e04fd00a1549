offset: hold and latch trip point on the search's sequence, det stepped through hold A's level
.include sg13g2_stdcell.spice
.include cells/bench_fixture.sp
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
vramp ramp 0 pwl(0 0 150n 0
+ 151n {-7.5*step} 300n {-7.5*step} 301n {-6.5*step} 450n {-6.5*step} 451n {-5.5*step}
+ 600n {-5.5*step} 601n {-4.5*step} 750n {-4.5*step} 751n {-3.5*step} 900n {-3.5*step}
+ 901n {-2.5*step} 1050n {-2.5*step} 1051n {-1.5*step} 1200n {-1.5*step} 1201n {-0.5*step}
+ 1350n {-0.5*step} 1351n {0.5*step} 1500n {0.5*step} 1501n {1.5*step} 1650n {1.5*step}
+ 1651n {2.5*step} 1800n {2.5*step} 1801n {3.5*step} 1950n {3.5*step} 1951n {4.5*step}
+ 2100n {4.5*step} 2101n {5.5*step} 2250n {5.5*step} 2251n {6.5*step} 2400n {6.5*step}
+ 2401n {7.5*step}) td={lead}
bdet vdd_cal x i={current}*(1+v(ramp)/{level})
xfilter x det vss detector_output

* the search's outputs: B tracks one code and is strobed, A tracks and is strobed once,
* then every code is three cycles, B tracking from the code step to its strobe. The first
* code fires the latch for the first time since the operating point, which steps both
* floating holds by about 2 mV, as the search's code 0 does; A then sits on a latch that
* has fired before, as the kept hold does at every decisive strobe. B's first code tracks
* for 80 ns only, since the operating point already holds det and both holds at level
.param lead=150n
vtrack_a track_a 0 pwl(0 0 {lead} 0 {lead+0.1n} {vdd} {lead+100n} {vdd} {lead+100.1n} 0)
vtrack_b track_b first_b pulse(0 {vdd} {lead+150n} 100p 100p 99.9n 150n)
vfirst_b first_b 0 pwl(0 0 20n 0 20.1n {vdd} 100n {vdd} 100.1n 0)
vstrobe strobe 0 pulse(0 {vdd} 100n 100p 100p 49.9n 150n)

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
.csparam lead={lead}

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
* points above keep 1e-4, at which they converge. The transient's own operating point at
* 1e-5 failed for 16 of 80 seeds at ss_cold with the drawn holds and latch, and converges
* with more iterations
option reltol=1e-5 itl1=2000 itl6=2000

* the run ends at the first fall of dec after the first code of the ramp, which A must
* win; a trip outside the ramp leaves no figure
let ramp_start = lead + 300n
let first_read = lead + 299n
let run_end = lead + 2550n
save v(det) v(dec) v(dec_p) v(latch_clk) v(vdd_cal)
stop when time > $&ramp_start
tran 50p $&run_end 0 200p
meas tran first_code find v(dec) at=$&first_read
let half = v(vdd_cal)[0] / 2
let low = 0.3 * v(vdd_cal)[0]
if first_code < half
  echo trip below the ramp
  quit 1
end
delete all
stop when v(dec) < $&low
resume
meas tran flip when v(dec)=$&half fall=1 from=$&ramp_start

* code of the trip, its strobe and the one before
let code = floor((flip - lead - 150n) / 150n) + 1
let strobe_at = lead + 150n + 150n * (code - 1) + 100n
let strobe_before = strobe_at - 150n
let kept_at = lead + 100n
meas tran det_at find v(det) at=$&strobe_at
meas tran det_before find v(det) at=$&strobe_before
meas tran det_kept find v(det) at=$&kept_at
let vos_mv = ((det_at + det_before) / 2 - det_kept) * 1e3
print vos_mv

* decision at the trip, from the latch clock to its output
meas tran clock_rise when v(latch_clk)=$&half rise=1 from=$&strobe_at
meas tran decided when v(dec_p)=$&half fall=1 from=$&strobe_at
let decision_ns = (decided - clock_rise) * 1e9
print decision_ns
.endc
.end
