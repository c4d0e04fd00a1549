model_hold: one hold alone, tracking a step of its input from an ideal source
.include cells/sample_hold.sp

* the level is det's at the block best code, from the model bench
.param level=0.4 step=10m
vsup vdd_cal 0 dc {vdd}
vin in 0 dc {level} pwl(0 {level} 30n {level} 30.02n {level + step})

* holding until 10 ns, so that the bootstrap capacitor is charged, then tracking
vsample sample 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vsample_n sample_n 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0)
xhold in held sample sample_n vdd_cal 0 sample_hold
iprobe 0 held dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* admittance of the holding node at 1 hz and 10 mhz
alter iprobe acmag = 1
ac dec 1 1 10meg
wrdata probe.txt v(held)
destroy all
alter iprobe acmag = 0
save v(held)
tran 5p 60n 0 5p
wrdata hold.txt v(held)
.endc
.end
