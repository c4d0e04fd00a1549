series rlc behind a 50 ohm port, the known answer of the rf readouts
.param f0=900meg lser=10n cser={1/((6.283185307*f0)**2*lser)} rload=100
.temp 16.85
vsrc src 0 dc 0 ac 1
rport src port 50 noisy=0
lser port mid {lser}
cser mid out {cser}
rload out 0 {rload}
.control
set wr_singlescale
set wr_vecnames
ac lin 68 863meg 930meg
wrdata $casedir/ac.txt v(src) v(port) v(out)
noise v(out) vsrc lin 68 863meg 930meg
setplot noise1
wrdata $casedir/noise.txt onoise_spectrum
.endc
.end
