.subckt halow_lna rfin out ibias code3 code2 code1 code0 sample strobe cal_en dec vdd vdd_cal vss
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
xbuf_strobe strobe_p strobe vdd_cal vss sg13g2_buf_1
xbuf_dec dec dec_p vdd_cal vss sg13g2_buf_1

* live hold control
* held from the strobe to the end of a sample; it lets go only once the latch has reset
* and the held switch has opened, because its bootstrap draws charge from det as it closes
xdly_strobe strobe_late strobe vdd_cal vss sg13g2_dlygate4sd3_1
xdly_sample1 sample_mid sample vdd_cal vss sg13g2_dlygate4sd3_1
xdly_sample2 sample_late sample_mid vdd_cal vss sg13g2_dlygate4sd3_1
xnor_live live_track strobe strobe_late sample sample_late vdd_cal vss sg13g2_nor4_1
xinv_live live_hold live_track vdd_cal vss sg13g2_inv_1

* held hold control
* a sample starts only once the latch has reset, so that the latch's kick has left the
* floating hold before it closes onto det; it ends as fast as through a buffer
xnor_held held_track strobe_late sample vdd_cal vss sg13g2_nor2b_1
xnand_held held_hold strobe_late sample vdd_cal vss sg13g2_nand2b_1

xdetector out det vdd_cal vss en en_n detector
xhold det held held_track held_hold vdd_cal vss sample_hold

* the live level is held too while the latch decides, so that its kickback
* stays on both inputs alike instead of draining from the live side only
xlive det live live_track live_hold vdd_cal vss sample_hold
xlatch live held strobe_p dec_p vdd_cal vss strongarm
.ends halow_lna
