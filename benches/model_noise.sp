model_noise: noise figure of the transistors at one code
.include benches/lna_bench.sp
.include benches/static_code.sp

xport src rfin 0 rf_port
vsrc src 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 68 863meg 930meg
wrdata gain.txt v(src) v(out)
noise v(out) vsrc lin 68 863meg 930meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
