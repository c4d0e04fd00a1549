droop: change of hold A while it keeps its level for 16 codes, B tracking and the latch clocked every code
.include sg13g2_stdcell.spice
.include cells/bench_fixture.sp
.include cells/sample_hold.sp
.include cells/strongarm.sp

vsup_cal vdd_cal 0 {vdd}
vss vss 0 0

* det at level while A tracks, then lower by below for every code on B, so A wins each
* strobe as the best code does in the search
.param level=0.45 below=5m current=200u
vlevel level_ref 0 {level}
vcurrent current_ref 0 {current}
vramp ramp 0 pwl(0 0 350n 0 351n {-below})
bdet vdd_cal x i={current}*(1+v(ramp)/{level})
xfilter x det vss detector_output

* the search's outputs, as in the offset bench
vtrack_a track_a 0 pwl(0 0 50n 0 50.1n {vdd} 300n {vdd} 300.1n 0)
vtrack_b track_b 0 pulse(0 {vdd} 350n 100p 100p 99.9n 150n)
vstrobe strobe 0 pulse(0 {vdd} 300n 100p 100p 49.9n 150n)

* gates of the top level
xdly_strobe1 strobe_late strobe vdd_cal vss sg13g2_dlygate4sd3_1
xdly_strobe2 strobe_later strobe_late vdd_cal vss sg13g2_dlygate4sd3_1
xbuf_strobe latch_clk strobe_late vdd_cal vss sg13g2_buf_1
xnor_a a_track strobe_later track_a vdd_cal vss sg13g2_nor2b_1
xnand_a a_hold strobe_later track_a vdd_cal vss sg13g2_nand2b_1
xnor_b b_track strobe_later track_b vdd_cal vss sg13g2_nor2b_1
xnand_b b_hold strobe_later track_b vdd_cal vss sg13g2_nand2b_1
xhold_a det a a_track a_hold vdd_cal vss sample_hold
xhold_b det b b_track b_hold vdd_cal vss sample_hold
xlatch a b latch_clk dec_p vdd_cal vss strongarm
xbuf_dec dec dec_p vdd_cal vss sg13g2_buf_1

.ic v(a)={level} v(b)={level}

* far=1 keeps the top of the detector's range on A while B tracks its bottom, as when
* the code under test sits far below the best so far
.param far=0 step_limit=100p
.csparam far={far}
.csparam step_limit={step_limit}

.control
* low, middle and top of the detector's range, which ends about 0.15 V below vdd_cal,
* with B 5 mV below A
let top = @vsup_cal[dc] - 0.15
let levels = vector(3)
let levels[0] = 0.15
let levels[1] = top / 2
let levels[2] = top
let drops = vector(3)
let drops[0] = 5m
let drops[1] = 5m
let drops[2] = 5m
let cases = 3

* A is read once B has settled on its far level, at 440 ns. The latch's pMOS tail floats
* in reset a threshold above the lower input and follows B down by about 0.6 V, which
* couples about 2 mV onto A through the input pair's overlap, a shift and not a loss of charge
let kept_at = 360n
if far = 1
  let levels[0] = top
  let drops[0] = top - 0.15
  let cases = 1
  let kept_at = 440n
end

let index = 0
while index < cases
  let value = levels[index]
  let drop = drops[index]
  alterparam level = $&value
  alterparam below = $&drop
  reset
  option reltol=1e-4
  op
  let current = v(current_ref) * v(level_ref) / v(det)
  alterparam current = $&current
  reset
  op
  let current = v(current_ref) * v(level_ref) / v(det)
  alterparam current = $&current
  reset
  destroy all

  * A from after its own strobe, once the latch has reset, to after the 16th code's,
  * at a hundredth of the configuration's reltol, since the Newton residual stays on the
  * floating hold as charge. At 1e-5 a case still moved 0.18 mV when the step limit was
  * halved; the operating points keep 1e-4. The transient's own operating point at the top
  * of the range at ss_cold, with the drawn holds and latch, needs more iterations
  option reltol=1e-6 itl1=2000 itl6=2000
  save v(a) v(dec)
  tran 50p 2760n 0 $&step_limit
  let kept = 0
  let after = 0
  meas tran kept find v(a) at=$&kept_at
  meas tran after find v(a) at=2760n
  let dec_least = -1
  meas tran dec_least min v(dec) from=500n to=2750n
  if kept = 0 | after = 0 | dec_least < 0
    echo a measure failed
    quit 1
  end
  if dec_least < @vsup_cal[dc] / 2
    echo B won a strobe
    quit 1
  end
  let droop_mv = (after - kept) * 1e3
  let tracked = value - drop
  echo level = $&value
  echo tracked = $&tracked
  print droop_mv
  destroy all
  let index = index + 1
end
.endc
.end
