.subckt sample_hold in held sample sample_n vdd_cal vss
.ends
.subckt strongarm inp inn clk dec vdd_cal vss
.ends
