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

* source network of det for the hold and latch benches: kit devices of the same sizes as
* the detector's own output network, since a bench cannot reach inside the drawn detector
.subckt detector_output x det vss
xrl x vss vss rsil w=1u l=240u
xc1 x vss cap_cmim w=31.6u l=31.6u
xr2 x det vss rppd w=1u l=7.7u
xc2 det vss cap_cmim w=25.8u l=25.8u
xpar_x x vss cparasitic c=10f
xpar_det det vss cparasitic c=10f
.ends detector_output
