cal_transient: whole circuit from reset to done, with the search logic in d_cosim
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

* search logic, verilated; the path is relative to the project root
aadc [clk rst_n dec] [clk_d rst_d dec_d] to_logic
.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model search d_cosim simulation="build/cosim/cal_search.so"
alogic [clk_d rst_d dec_d] [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] search
adac [done_d en_d stb_d tb_d ta_d c3_d c2_d c1_d c0_d] [done en stb tb ta c3 c2 c1 c0] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* reset and 90.5 clock cycles; a search that ends stops the run early
.csparam stop={reset + 90.5*50n}
.csparam settled={0.95*vdd}

* klu takes about 40% off the transient; it is kept out of the noise decks, which it breaks.
* Its gmin stepping finds no operating point with the floating holds, so every node gets
* 1 tohm to ground, which droops a 1 pF hold by about 1 uV in 2.4 us. At a reltol of 1e-5
* and below its operating point at ss_cold needs more iterations than the default
.options klu rshunt=1e12 itl1=2000 itl6=2000

.control
save v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3) v(stb) v(ta) v(tb) v(xdut.latch_clk) v(xdut.det) v(xdut.a) v(xdut.b)
stop when v(done) > $&settled

* trapezoidal at a hundredth of the configuration's reltol, about 600 k time points. gear
* damps the tone, and the trapezoidal rule's frequency warping at the steps that a reltol
* of 1e-5 allows still moves det by up to 2.2 mV at a strobe
option method=trap reltol=1e-6
tran 40p $&stop 0 40p
rusage trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata cal_transient.txt v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3) v(stb) v(ta) v(tb) v(xdut.latch_clk) v(xdut.det) v(xdut.a) v(xdut.b)
.endc
.end
