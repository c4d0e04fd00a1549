* a top level with its coils as parameters, one given its own q
.subckt top rfin out vdd vss
+ lg=12n ls=2.2n
xlg rfin gate coil l={lg}
xls src vss coil l={ls} q=10
xltank vdd out coil l=9.5n
xcore gate src out vdd vss core
.ends top
