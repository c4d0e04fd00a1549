.subckt sample_hold in held sample sample_n vdd_cal vss

* series switch
* two nmos in series with their middle pulled to vdd_cal while holding, so the held-side device is reverse biased and leaks fA
xn1 in boot mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* narrow for low charge injection; bootstrapped, so under 3k at any level
xn2 mid boot held vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak, so mid rises only after boot has fallen
xpu mid sample vdd_cal vdd_cal sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* overlap and channel charge give back most of the xn2 injection. Read once the switch
* has opened and before the latch's own clock rises, the pedestal at 0.3 um was -0.32 to
* -0.75 mV over the corners, at 0.6 um -0.08 to -0.36, at 0.7 um +0.00 to -0.24 and at
* 0.8 um +0.08 to -0.11 mV
xdummy held sample_n held vdd_cal sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* gate bootstrap
* a transmission gate has no conductance near 0.55 V at 1.08 V, so the switch gate rides one supply above the input
* 250 fF, about eight times the boot node load
xcb top bot cap_cmim w=13u l=13u
* slow on purpose, so boot falls before bot is pulled down
xmc1 bot sample_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc2 vdd_cal boot top top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1 bot boot in vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2 boot q top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 q sample vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq2 q sample bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq3 q boot bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode keeps the pull-down within one supply of the boosted gate
xmg2 boot vdd_cal fall vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg1 fall sample_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold capacitor
* 1 pF
xch held vss cap_cmim w=25.8u l=25.8u
.ends sample_hold
