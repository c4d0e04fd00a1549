offset_op: the offset bench's start, at the configuration's tolerance and the current that gives level, as initial conditions for offset
.include benches/offset_circuit.sp

* both holds at level, as the transient's own operating point holds them with its .ic
vheld_a a 0 {level}
vheld_b b 0 {level}
* the output network charged to level, which the current found below holds
.ic v(x)={level} v(det)={level} v(xfilter.xc1.1)={level} v(xfilter.xc2.1)={level}

.control
* the current for level in two passes, for the load resistor's voltage coefficient, with
* the holds, latch and gates unpowered: det sees only their reverse biased junctions, and
* the operating point has none of the floating nodes whose Newton iterations failed, every
* node at NaN, at some seeds of ss_cold at 0.45 and 0.93 V
let supply = @vsup_cal[dc]
alterparam vdd = 0
reset
op
let current = v(current_ref) * v(level_ref) / v(det)
alterparam current = $&current
reset
op
let current = v(current_ref) * v(level_ref) / v(det)
print current
alterparam current = $&current
alterparam vdd = $&supply
reset

* then every source ramped up from zero in 50 ns, as at power-up, and 100 ns more, so
* that the gates, latch and holds settle; every node is written for the transient to
* start from
option rampup=50n
tran 1n 150n uic
let last = length(v(det)) - 1
let det_level = v(det)[last]
let level_at = v(level_ref)[last]
print det_level level_at
wrnodev offset_op.ic
.endc
.end
