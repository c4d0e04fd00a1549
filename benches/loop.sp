loop: bias mirror loop gain at mirror_gate with 1 pF on the ibias pin
.include benches/lna_bench.sp
.include benches/static_code.sp

* reference routed from elsewhere on the chip
xcref ibias 0 cap_cmim w=25.8u l=25.8u

xport src rfin 0 rf_port
vsrc src 0 dc 0

* middlebrook double injection at mirror_gate. the mirror gates are split onto
* mirror_gate_load before the run, so vinj sits in series between the level shift
* side and the mirror gates, and iinj drives the level shift side.
vinj xdut.xcore.mirror_gate_load xdut.xcore.mirror_gate dc 0 ac 0
iinj 0 xdut.xcore.mirror_gate dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
alter vinj ac = 1
alter iinj ac = 0
ac dec 20 1k 10g
wrdata voltage_injection.txt v(xdut.xcore.mirror_gate) v(xdut.xcore.mirror_gate_load) i(vinj)
destroy all

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1k 10g
wrdata current_injection.txt v(xdut.xcore.mirror_gate) v(xdut.xcore.mirror_gate_load) i(vinj)
.endc
.end
