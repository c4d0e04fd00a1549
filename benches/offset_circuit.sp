* hold and latch on the search's sequence, det stepped through hold A's level, shared by
* the offset bench's operating point and transient
.include sg13g2_stdcell.spice
.include cells/bench_fixture.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}
vss vss 0 0

* det through the detector's output network, held at level while A tracks, then one step
* a code from 7.5 steps below level to 7.5 above, 16 codes in all, so that the ramp spans
* the offset limit of 6 mV. offset_op finds the current that gives level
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

* both holds start at level, as after the search's earlier codes, in the operating points
* of the transients of offset_op and offset
.ic v(a)={level} v(b)={level}
.csparam lead={lead}
