.subckt halow_lna rfin out ibias code3 code2 code1 code0 track_a track_b strobe cal_en dec vdd vdd_cal vss
+ lg=17n ls=5.7n ltank=15n

* coils, lumped with q 8 outside the core
xlg rfin gate coil l={lg}
xls src vss coil l={ls}
xltank vdd out coil l={ltank}

xcore gate src out vdd vss ibias b0 b1 b2 b3 bn0 bn1 bn2 bn3 lna_core

* bank code, true and complement
xbuf0 b0 code0 vdd vss sg13g2_buf_1
xbuf1 b1 code1 vdd vss sg13g2_buf_1
xbuf2 b2 code2 vdd vss sg13g2_buf_1
xbuf3 b3 code3 vdd vss sg13g2_buf_1
xinv0 bn0 code0 vdd vss sg13g2_inv_1
xinv1 bn1 code1 vdd vss sg13g2_inv_1
xinv2 bn2 code2 vdd vss sg13g2_inv_1
xinv3 bn3 code3 vdd vss sg13g2_inv_1

* calibration path controls
xbuf_en en cal_en vdd_cal vss sg13g2_buf_1
xinv_en en_n cal_en vdd_cal vss sg13g2_inv_1
xbuf_dec dec dec_p vdd_cal vss sg13g2_buf_1

* latch clock and hold gates
* the latch fires one delay cell after the strobe, once the tracking hold has opened; a
* hold that starts tracking as the strobe ends closes its switch one more delay later,
* once the latch has reset, so that neither kick lands on det
xdly_strobe1 strobe_late strobe vdd_cal vss sg13g2_dlygate4sd3_1
xdly_strobe2 strobe_later strobe_late vdd_cal vss sg13g2_dlygate4sd3_1
xbuf_strobe latch_clk strobe_late vdd_cal vss sg13g2_buf_1
xnor_a a_track strobe_later track_a vdd_cal vss sg13g2_nor2b_1
xnand_a a_hold strobe_later track_a vdd_cal vss sg13g2_nand2b_1
xnor_b b_track strobe_later track_b vdd_cal vss sg13g2_nor2b_1
xnand_b b_hold strobe_later track_b vdd_cal vss sg13g2_nand2b_1

xdetector out det vdd_cal vss en en_n detector

* two equal holds, one keeping the best level and one tracking the code under test
xhold_a det a a_track a_hold vdd_cal vss sample_hold
xhold_b det b b_track b_hold vdd_cal vss sample_hold
xlatch a b latch_clk dec_p vdd_cal vss strongarm
.ends halow_lna
