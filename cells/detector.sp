.subckt detector tank det vdd_cal vss en en_n

* coupling from the tank
* bottom plate on the tank, so its parasitic does not load the gate
* 44 fF, under 50 fF; tank sees about 10 fF in either state
xcc gate tank cap_cmim w=5.4u l=5.4u
* about 180k, gate corner near 15 MHz
xrg gate bias vss rhigh w=0.5u l=60u

* reference current
* the two branches differ by one gate-source drop across xrp, so the current follows
* absolute temperature and not the supply; it raises the detector's idle current when hot
xpa nref pref vdd_cal vdd_cal sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xpb pref pref vdd_cal vdd_cal sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* fingers are drawn wide to keep the extracted device count low; a current ratio keeps
* one finger width on both sides, because the models' current per width follows it
xna nref nref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb pref nref nsrc vss sg13_lv_nmos w=32u l=1u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u
* about 62k, near 1 uA a branch at 27 C
xrp nsrc foot vss rppd w=0.5u l=120u
* opens the branch when off, because xnb leaks near 8 nA/um at ff and 85 C with pref at the supply
xfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpoff pref en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnoff nref en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* pulls pref low until nref rises, so the zero-current state cannot hold
xstart_pu start en_n vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_sense start nref vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xstart pref start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_off start en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the same pulse pulls the mirror gate off vdd_cal, which the detector's idle current
* alone takes about 400 ns to discharge at ss_cold, past the first strobe
xstart_mirror pg start vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias
* four branch currents into eight detector widths, so the detector idles below threshold
* near 1 uA; the large diode recovers quickly from the kick of the replica's drain
* xmb in fingers of xmd's width, xpo in four of 4 um
xpo bias pref vdd_cal vdd_cal sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xmb bias bias vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=5.1p ad=4.08p ps=33.4u pd=26.72u
* keeps the tone off the replica gate
xcb bias vss cap_cmim w=10u l=10u
xmbd bias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate
* three gate-source drops, above the supply at 1.08 and 1.2 V, so the cascode only
* limits the detector drain at high supply and when hot, where drain-induced barrier
* lowering would otherwise raise the gain with the supply
xpc vcas pref vdd_cal vdd_cal sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstack1 vcas vcas stack1 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstack2 stack1 stack1 stack2 vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstack3 stack2 stack2 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* detector and mirror
* w sets the square-law gain against gate capacitance on the tank; drawn among the
* replica's fingers
xmd drain gate vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* wide, so that it drops little in triode at low supply
xmc pg vcas drain vss sg13_lv_nmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmp1 pg pg vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ratio 47 into the 1.6k load, the same output network as at ratio 35
* 20 fingers of 9.78 um: the models give a finger this wide about 4% less current per
* width than xmp1's, so w is 4% over 47 times xmp1's
xmp2 x pg vdd_cal vdd_cal sg13_lv_pmos w=195.6u l=0.3u ng=20 as=36.58p ad=33.25p ps=222.64u pd=202.4u
* 250 fF beside about 0.5 pF of mirror gate, first pole on the rectified pulses; more
* slows the diode's recovery at 85 C, where its current per millivolt of det is lowest
xcm pg vdd_cal cap_cmim w=13u l=13u
xmpu pg en vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica
* 47 detector copies, removes the mirrored idle current so det starts near vss; one
* finger each, of xmd's width
xmr x bias vss vss sg13_lv_nmos w=141u l=0.13u ng=47 as=24.48p ad=24.48p ps=160.32u pd=160.32u

* output network
* about 1.6k at 27 C; rsil rises 0.31%/K, which makes up for the square law's loss of
* gain when hot
* drawn as four 59 um segments in series, whose extra heads make up the 4 um
xrl_0 x rl_1 vss rsil w=1u l=59u
xrl_1 rl_1 rl_2 vss rsil w=1u l=59u
xrl_2 rl_2 rl_3 vss rsil w=1u l=59u
xrl_3 rl_3 vss vss rsil w=1u l=59u
* 1.5 pF, 2.4 ns
xc1 x vss cap_cmim w=31.6u l=31.6u
* about 2k, kept low because the hold capacitor doubles this node while tracking
* two segments in series, as 7.7 um in one
xr2_0 x r2_1 vss rppd w=1u l=3.715u
xr2_1 r2_1 det vss rppd w=1u l=3.715u
* 1 pF, same size as the hold capacitor so latch kickback moves both inputs alike
xc2 det vss cap_cmim w=25.8u l=25.8u
.ends detector
