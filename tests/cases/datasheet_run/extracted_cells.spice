* lna_core, extracted by Magic
.subckt lna_core gate src out vdd vss
.ends
.subckt detector tank det vdd_cal vss en en_n
.ends
