detector_alone: rise of det with a 900 MHz tone on tank, the tank a 2k loss to the supply driven through a coupling capacitor
.include cells/detector.sp
.param amplitude=0.25

vsup vdd_cal 0 {vdd}
ven en 0 {vdd}
ven_n en_n 0 0

* the tank at resonance is its loss to the supply; the tone reaches it through 1k and a
* mim capacitor, so tank sits near 0.45 of the source amplitude
vtone src 0 dc 0 sin(0 {amplitude} 900meg 150n)
rsrc src feed 1k
xcs feed tank cap_cmim w=20u l=20u
rtank tank vdd_cal 2k

xdut tank det vdd_cal 0 en en_n detector

.control
save v(det) v(tank)
* trapezoidal at a 20 ps step, since gear damps the tone at this step
option method=trap
tran 20p 500n 0 20p
meas tran idle avg v(det) from=130n to=150n
meas tran level avg v(det) from=450n to=500n
meas tran swing pp v(tank) from=450n to=500n
let rise_mv = (level - idle) * 1e3
let tank_mv = swing / 2 * 1e3
print rise_mv tank_mv
.endc
.end
