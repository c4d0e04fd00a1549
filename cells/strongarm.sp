.subckt strongarm inp inn clk dec vdd_cal vss

* clock inverter, from the self-timed clock clki at the end of the cell
xclk_n clkb clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_p clkb clki vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos integrator
xtail_n tail_n clki sink vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_tn tail_n clki vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_np fall_p inp tail_n vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xin_nn fall_n inn tail_n vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpre_p fall_p clki vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_n fall_n clki vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos integrator
xtail_p tail_p clkb source vdd_cal sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_pp rise_p inp tail_p vdd_cal sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xin_pn rise_n inn tail_p vdd_cal sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdis_p rise_p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdis_n rise_n clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos integrator into the falling nodes
xcross_p fall_p rise_n foot vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcross_n fall_n rise_p foot vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xfoot foot clki sink vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* integrators stop once the latch has decided
xstop_na sink set_b stop_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstop_nb stop_n reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstop_pa stop_p out_p vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstop_pb source out_n stop_p vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative stage
xsecond_p mid_p fall_p vdd_cal vdd_cal sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsecond_n mid_n fall_n vdd_cal vdd_cal sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* latch devices in two fingers of 2 um, one in each quadrant of a cross-quad; w and l as before
xlatch_pp out_p out_n mid_p vdd_cal sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_pn out_n out_p mid_n vdd_cal sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_np out_p out_n vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_nn out_n out_p vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xreset_mp mid_p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_mn mid_n clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_op out_p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_on out_n clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
xinv_pn set_b out_p vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_pp set_b out_p vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinv_nn reset_b out_n vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_np reset_b out_n vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* sr latch, cross-coupled nands
xset_pa dec set_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_pb dec dec_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_na dec set_b set_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_nb set_mid dec_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_pa dec_b reset_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_pb dec_b dec vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_na dec_b reset_b reset_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_nb reset_mid dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* self-timed clock: clki follows clk until the latch has decided, then falls and resets
* the latch for the rest of the strobe, so that no input device sits with its channel
* discharged under a held gate, whose gate current would drain a 1 pF hold. Drawn after
* the devices above, so that each of those draws the same mismatch for a given seed
* dcd = nand(set_b, reset_b), high once either output inverter has switched
xdcd_pa dcd set_b vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdcd_pb dcd reset_b vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdcd_na dcd set_b dcd_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdcd_nb dcd_mid reset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* done_b = not(clk and (dcd or done)): set by a decision, cleared by clk low
xdone_pc done_b clk vdd_cal vdd_cal sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdone_pd done_b dcd done_pm vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdone_pe done_pm done vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdone_nc done_b clk done_nm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdone_nd done_nm dcd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdone_ne done_nm done vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdone_in done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdone_ip done done_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* clki = and(clk, done_b); it drives what clk drove before, and the clock inverter above
* takes clkb from it, so clki still rises before clkb falls
xgate_pa clkg_b clk vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_pb clkg_b done_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_na clkg_b clk clkg_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_nb clkg_mid done_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives the nmos tail, whose 1 x 4 um gate is most of its load, the tail reset, the precharge
* devices, foot and the clock inverter
xclki_n clki clkg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclki_p clki clkg_b vdd_cal vdd_cal sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends strongarm
