* whole circuit with the search logic, shared by the cal operating point and transient
.include benches/lna_bench.sp

* open-circuit peak for -25 dbm available into 50 ohm, at 900 mhz
.param tone=35.566m
xport src rfin 0 rf_port
vsrc src 0 dc 0 sin(0 {tone} 900meg)

* 20 mhz clock and reset through 50 ohm, 100 ps edges
.param reset=100n
vclk clk_src 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {reset} 0 {reset+100p} {vdd})
rrst rst_src rst_n 50

* search logic, verilated; each deck names its library
aadc [clk rst_n dec] [clk_d rst_d dec_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
alogic [clk_d rst_d dec_d] [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] search
adac [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] [done en stb tb ta c3 c2 c1 c0] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* klu takes about 40% off the transient; it is kept out of the noise decks, which it breaks.
* Its gmin stepping finds no operating point with the floating holds, so every node gets
* 1 tohm to ground, which droops a 1 pF hold by about 1 uV in 2.4 us
.options klu rshunt=1e12
