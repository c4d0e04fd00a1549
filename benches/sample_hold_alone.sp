sample_hold_alone: pedestal of one hold at mid-range, driven through a 2k and 1 pF source and opened by the top level's gates
.include sg13g2_stdcell.spice
.include cells/sample_hold.sp

vsup_cal vdd_cal 0 {vdd}
vss vss 0 0

* source like the detector's output network
.param level=0.45 maxstep=50p
vlevel x 0 {level}
xr2 x in vss rppd w=1u l=7.7u
xc2 in vss cap_cmim w=25.8u l=25.8u

* held open from the start so the boost capacitor charges, then 100 ns of tracking
vtrack track 0 {vdd}
vstrobe strobe_later 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 120n 0 120.1n {vdd})
xnor sample strobe_later track vdd_cal vss sg13g2_nor2b_1
xnand sample_n strobe_later track vdd_cal vss sg13g2_nand2b_1
xdut in held sample sample_n vdd_cal vss sample_hold

* held floats at the operating point, with the switch open
.ic v(held)={level}

.csparam half={vdd/2}
.csparam maxstep={maxstep}
.csparam level={level}

.control
* a tenth of the configuration's reltol, since held floats and the Newton residual
* would stay on it as charge
option reltol=1e-5
save v(held) v(sample) v(in)
tran 10p 130n 0 $&maxstep
meas tran before find v(held) at=120n
meas tran opened when v(sample)=$&half fall=1 from=120n
let after_at = opened + 2n
meas tran after find v(held) at=$&after_at
let pedestal_mv = (after - before) * 1e3
let track_error_mv = (before - level) * 1e3
print pedestal_mv track_error_mv
.endc
.end
