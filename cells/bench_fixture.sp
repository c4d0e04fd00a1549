* the port resistor is noiseless, so that the noise figure counts the source at 290 K
.subckt rf_port src rfin vss
rport src mid 50 noisy=0
* 15 pF dc block, whose reactance lg absorbs
xcdc mid rfin cap_cmim w=100u l=100u
.ends rf_port

* mixer input: the gates of a switching pair, ac coupled and biased through rhigh
.subckt mixer_load in vdd vss
xcc in gate cap_cmim w=12u l=12u
xrb gate bias vss rhigh w=0.5u l=20u
xbias_top vdd bias vss rhigh w=0.5u l=20u
xbias_bot bias vss vss rhigh w=0.5u l=20u
xm1 d1 gate s vss sg13_lv_nmos w=10u l=0.13u ng=4 as=1.7p ad=1.5p ps=11.5u pd=10.5u
xm2 d2 gate s vss sg13_lv_nmos w=10u l=0.13u ng=4 as=1.7p ad=1.5p ps=11.5u pd=10.5u
xrd1 vdd d1 vss rhigh w=0.5u l=20u
xrd2 vdd d2 vss rhigh w=0.5u l=20u
xrs s vss vss rhigh w=0.5u l=10u
.ends mixer_load
