model_detector: the detector with both holds tracking, driven at one code's tank amplitude through that code's tank impedance
.include cells/detector.sp
.include cells/sample_hold.sp

* fitted tank of the code, and its amplitude at the tone
.param amplitude=0.2 c_tank=1.8p l_tank=15n r_coil=10.6 r_tank=2k
.csparam amplitude={amplitude}

vsup vdd_cal 0 dc {vdd}
ven en 0 dc {vdd}
ven_n en_n 0 dc 0
vtrack track 0 dc {vdd}
vhold hold 0 dc 0

* the bench's tank stands outside the circuit: an ideal coil and losses, as in cells/coil.sp
itone 0 tank dc 0 ac 1 sin(0 1m 900meg 100n)
rtank tank 0 {r_tank}
ctank tank 0 {c_tank}
ltank tank coil {l_tank}
rcoil coil 0 {r_coil}

xdetector tank det vdd_cal 0 en en_n detector
xheld det held track hold vdd_cal 0 sample_hold
xlive det live track hold vdd_cal 0 sample_hold

.control
set wr_singlescale
set wr_vecnames
* tone current for the amplitude wanted at the detector's input
ac lin 1 900meg 900meg
let current = amplitude / mag(v(tank))
set current = "$&current"
destroy all
alter @itone[sin] = [ 0 $current 900meg 100n ]
save v(det) v(tank)
tran 20p 400n 0 20p
wrdata detector.txt v(det) v(tank)
.endc
.end
