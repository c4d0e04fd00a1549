cal_op: operating point of the whole circuit at the configuration's tolerance, as initial conditions for cal_transient
.include benches/cal_circuit.sp
.model search d_cosim simulation="build/cosim/cal_search.so"

* solved at the configuration's reltol, at which it converges at every supply and
* temperature; at 1e-6 gmin and source stepping fail at ss, 1.32 V, -20 C
.control
op
wrnodev cal_op.ic
.endc
.end
