offset: hold and latch trip point on the search's sequence, det stepped through hold A's level, from offset_op's operating point
.include benches/offset_circuit.sp

* every node held at offset_op's voltage for the operating point; offset_op runs first in
* the same folder
.include offset_op.ic

.control
* the transient at a tenth of the configuration's reltol: both holds float, and the
* Newton residual, 93 uV at 0.93 V with 1e-4, stays on them as charge. A free operating
* point at 1e-5 failed for 2 to 16 of 120 seeds with the drawn holds and latch, even with
* 2000 iterations; held at offset_op's voltages it has nothing left to find
option reltol=1e-5

* the run ends at the first fall of dec after the first code of the ramp, which A must
* win; a trip outside the ramp leaves no figure
let ramp_start = lead + 300n
let first_read = lead + 299n
let run_end = lead + 2550n
save v(det) v(dec) v(dec_p) v(latch_clk) v(vdd_cal)
stop when time > $&ramp_start
tran 50p $&run_end 0 200p
meas tran first_code find v(dec) at=$&first_read
let half = v(vdd_cal)[0] / 2
let low = 0.3 * v(vdd_cal)[0]
if first_code < half
  echo trip below the ramp
  quit 1
end
delete all
stop when v(dec) < $&low
resume
meas tran flip when v(dec)=$&half fall=1 from=$&ramp_start

* code of the trip, its strobe and the one before
let code = floor((flip - lead - 150n) / 150n) + 1
let strobe_at = lead + 150n + 150n * (code - 1) + 100n
let strobe_before = strobe_at - 150n
let kept_at = lead + 100n
meas tran det_at find v(det) at=$&strobe_at
meas tran det_before find v(det) at=$&strobe_before
meas tran det_kept find v(det) at=$&kept_at
let vos_mv = ((det_at + det_before) / 2 - det_kept) * 1e3
print vos_mv

* decision at the trip, from the latch clock to its output
meas tran clock_rise when v(latch_clk)=$&half rise=1 from=$&strobe_at
meas tran decided when v(dec_p)=$&half fall=1 from=$&strobe_at
let decision_ns = (decided - clock_rise) * 1e9
print decision_ns
.endc
.end
