linear lna whole and as blocks, the known answer of the model's composition
.param code=0

* a core of ideal elements: cgs, gm, cgd, output loss and a bank of 50 fF units
.subckt core gate src out
cgs gate src 1.5p
rbias gate 0 20k
gm out src gate src 10m
cgd gate out 30f
rout out 0 8k
cout out 0 {1.6p + code*50f}
.ends core

* coils at q 8 and 900 mhz, as cells/coil.sp has them
.subckt coil a b l=15n
lcoil a mid {l}
rcoil mid b {6.283185307*900meg*l/8}
.ends coil

* blocks: the core with each port driven in turn, fed at dc through ideal chokes
xcore gate src out core
lfeed_src src 0 1
lfeed_out out 0 1
igate 0 gate dc 0 ac 0
isrc 0 src dc 0 ac 0
iout 0 out dc 0 ac 0
vload load 0 dc 0 ac 0
rload load 0 20k
cload load 0 25f
vport port_src 0 dc 0 ac 0
rport port_src port_mid 50
cdc port_mid port_end 15p
vport_end port_end 0 dc 0

* the same lna whole
vsrc whole_src 0 dc 0 ac 0
rwhole whole_src whole_mid 50
cwhole whole_mid rfin 15p
xlg rfin whole_gate coil l=17n
xls whole_src_node 0 coil l=5.7n
xltank 0 whole_out coil l=15n
xwhole whole_gate whole_src_node whole_out core
rwhole_load whole_out 0 20k
cwhole_load whole_out 0 25f
itank 0 whole_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter vload acmag = 1
alter vport acmag = 1
ac lin 81 750meg 1150meg
wrdata $casedir/blocks_load.txt i(vload) i(vport)
destroy all
alter vload acmag = 0
alter vport acmag = 0

let code = 0
while code < 16
  alterparam code = $&code
  reset
  set name = $&code
  alter igate acmag = 1
  ac lin 81 750meg 1150meg
  wrdata $casedir/blocks_gate_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter igate acmag = 0
  alter isrc acmag = 1
  ac lin 81 750meg 1150meg
  wrdata $casedir/blocks_src_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter isrc acmag = 0
  alter iout acmag = 1
  ac lin 81 750meg 1150meg
  wrdata $casedir/blocks_out_{$name}.txt v(gate) v(src) v(out)
  destroy all
  alter iout acmag = 0
  alter vsrc acmag = 1
  ac lin 81 750meg 1150meg
  wrdata $casedir/forward_{$name}.txt v(rfin) v(whole_out) i(vsrc)
  destroy all
  alter vsrc acmag = 0
  alter itank acmag = 1
  ac lin 81 750meg 1150meg
  wrdata $casedir/tank_{$name}.txt v(whole_out)
  destroy all
  alter itank acmag = 0
  let code = code + 1
end
.endc
.end
