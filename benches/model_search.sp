model_search: the search logic in d_cosim on the model, from reset to done
.include benches/model_card.sp

vin rfin 0 dc 0

* 20 mhz clock and reset through 50 ohm, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rrst rst_src rst_n 50

* search logic, verilated; the path is relative to the project root
aadc [clk rst_n dec] [clk_d rst_d dec_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model search d_cosim simulation="build/cosim/cal_search.so"
alogic [clk_d rst_d dec_d] [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] search
adac [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] [done en stb track_b track_a c3 c2 c1 c0] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

nmodel rfin out c3 c2 c1 c0 track_a track_b stb det a b dec halow_lna_model

.csparam stop={100n + 90.5*50n}
.csparam settled={0.95*vdd}

.control
pre_osdi build/model/halow_lna.osdi
save v(done) v(c0) v(c1) v(c2) v(c3) v(det) v(a) v(b) v(stb) v(track_a) v(track_b)
stop when v(done) > $&settled
tran 100p $&stop 0 100p
set wr_singlescale
set wr_vecnames
wrdata search.txt v(done) v(c0) v(c1) v(c2) v(c3) v(det) v(a) v(b) v(stb) v(track_a) v(track_b)
.endc
.end
