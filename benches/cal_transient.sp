cal_transient: whole circuit from reset to done, with the search logic in d_cosim
.include benches/cal_circuit.sp
.model search d_cosim simulation="build/cosim/cal_search.so"

* every node but the sources' and the coils' inner ones held at cal_op's voltage for the
* operating point; cal_op runs first in the same folder, and halow/cal.py drops the free
* nodes from its list
.include cal_op.ic

* reset and 90.5 clock cycles; a search that ends stops the run early
.csparam stop={reset + 90.5*50n}
.csparam settled={0.95*vdd}

.control
save v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3) v(stb) v(ta) v(tb) v(xdut.latch_clk) v(xdut.det) v(xdut.a) v(xdut.b)
stop when v(done) > $&settled

* trapezoidal at a hundredth of the configuration's reltol, about 600 k time points. gear
* damps the tone, and the trapezoidal rule's frequency warping at the steps that a reltol
* of 1e-5 allows still moves det by up to 2.2 mV at a strobe. The operating point holds
* the nodes at cal_op's voltages, which converges at this reltol where a free one does
* not. uic is no substitute, because it starts the coils with no current
option method=trap reltol=1e-6
tran 40p $&stop 0 40p
rusage trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata cal_transient.txt v(clk) v(rst_n) v(done) v(c0) v(c1) v(c2) v(c3) v(stb) v(ta) v(tb) v(xdut.latch_clk) v(xdut.det) v(xdut.a) v(xdut.b)
.endc
.end
