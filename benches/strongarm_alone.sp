strongarm alone: decision time at 1 mV, each input held on 1 pF, clocked and loaded as at the top level
.include sg13g2_stdcell.spice
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}
vss vss 0 0

* each input through about 2 kohm onto 1 pF, so the integrating pairs' kick lands on a real hold
vsrc_p src_p 0 {0.45 + 0.5m}
vsrc_n src_n 0 {0.45 - 0.5m}
xr_p src_p inp vss rppd w=1u l=7.5u
xr_n src_n inn vss rppd w=1u l=7.5u
xhold_p inp vss cap_cmim w=25.8u l=25.8u
xhold_n inn vss cap_cmim w=25.8u l=25.8u

* clock through a kit buffer, dec into one as at the top level
vstrobe strobe 0 pulse(0 {vdd} 2n 100p 100p 20n 50n)
xbuf_clk clk strobe vdd_cal vss sg13g2_buf_1
xlatch inp inn clk dec vdd_cal vss strongarm
xbuf_dec dec_out dec vdd_cal vss sg13g2_buf_1

* dec starts low, so that only a decision the right way (inp above inn) raises it
.ic v(dec)=0

.control
save v(clk) v(dec) v(vdd_cal)
tran 5p 52n 0 20p
let half = v(vdd_cal)[0] / 2
meas tran dec_before find v(dec) at=1.9n
meas tran dec_after find v(dec) at=52n
if dec_before > half
  echo dec was high before the clock
  quit 1
end
* a wrong or missing decision reads far past any limit
let decision_ns = 1000
if dec_after > half
  meas tran clock_rise when v(clk)=$&half rise=1
  meas tran decided when v(dec)=$&half rise=1
  let decision_ns = (decided - clock_rise) * 1e9
end
print decision_ns
.endc
.end
