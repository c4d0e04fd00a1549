.subckt detector tank det vdd_cal vss en en_n

* coupling from the tank
* bottom plate on the tank, so its parasitic does not load the gate
* 44 fF, under 50 fF; tank sees about 10 fF in either state
xcc gate tank cap_cmim w=5.4u l=5.4u
* about 180k, gate corner near 15 MHz
xrg gate bias vss rhigh w=0.5u l=60u
xpar_tank tank vss cparasitic c=3f
xpar_gate gate vss cparasitic c=2f

* bias
xmpb top en_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 3 uA into the diode
xrb top bias vss rhigh w=0.5u l=90u
* four detector widths, so the detector idles below threshold near 0.8 uA
xmb bias bias vss vss sg13_lv_nmos w=12u l=0.13u ng=12 as=2.38p ad=2.04p ps=18.76u pd=16.08u
* keeps the tone off the replica gate
xcb bias vss cap_cmim w=10u l=10u
xmbd bias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* detector and mirror
* w sets the square-law gain against gate capacitance on the tank
xmd pg gate vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xmp1 pg pg vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.3u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* ratio 35, so the load resistor is small enough for the output network to recharge a
* hold within a sample cycle, and the rise still reaches 400 mV at ss_cold with the
* extracted core and at fast, hot and low supply
xmp2 x pg vdd_cal vdd_cal sg13_lv_pmos w=140u l=0.3u ng=70 as=24.48p ad=23.8p ps=168.48u pd=163.8u
* 600 fF on the diode, first pole on the rectified pulses; the mean current is kept by charge balance
xcm pg vdd_cal cap_cmim w=20u l=20u
xmpu pg en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica
* 35 detector copies, removes the mirrored idle current so det starts near vss
xmr x bias vss vss sg13_lv_nmos w=105u l=0.13u ng=105 as=18.02p ad=18.02p ps=142.04u pd=142.04u

* output filter
xfilter x det vss detector_filter
.ends detector

* output network, its own subcircuit so that the offset bench can drive it
.subckt detector_filter x det vss
* about 1.6k, rppd for a tight spread; sets 35 x 1.6k of transimpedance
xrl x vss vss rppd w=1u l=6.2u
* 1.5 pF, 4.8 ns
xc1 x vss cap_cmim w=31.6u l=31.6u
* about 2k, kept low because the hold capacitor doubles this node while tracking
xr2 x det vss rppd w=1u l=7.7u
* 1 pF, same size as the hold capacitor so latch kickback moves both inputs alike
xc2 det vss cap_cmim w=25.8u l=25.8u
xpar_x x vss cparasitic c=10f
xpar_det det vss cparasitic c=10f
.ends detector_filter
