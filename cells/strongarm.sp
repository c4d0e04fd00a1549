.subckt strongarm inp inn clk dec vdd_cal vss

* clock inverter
* clk low resets every node to vss with the tail off, so a held-low strobe draws only leakage
xclk_n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclk_p clkb clk vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail
* small w/l limits the current, so the input pair stays near weak inversion and the latch pairs' offsets are divided down
* a wider tail speeds the latch but doubles the latch share of the offset at ff_hot
xtail tail clkb vdd_cal vdd_cal sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 8 um2 each for 1.1 mV sigma, wide and short for high gm/id and current at 0.6 v input
xin_p drain_p inp tail vdd_cal sg13_lv_pmos w=32u l=0.25u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xin_n drain_n inn tail vdd_cal sg13_lv_pmos w=32u l=0.25u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* cross-coupled pmos, 8 um2 each
xlatch_pp out_p out_n drain_p vdd_cal sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xlatch_pn out_n out_p drain_n vdd_cal sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* cross-coupled nmos, 8 um2 each
* long l holds the pair off until the input pair has built up its difference
xlatch_np out_p out_n vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatch_nn out_n out_p vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* reset to vss
xreset_dp drain_p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_dn drain_n clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_op out_p clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_on out_n clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* weak nmos raises the threshold above the common-mode rise of out_p and out_n before the latch resolves
xinv_pn reset_b out_p vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_pp reset_b out_p vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xinv_nn set_b out_n vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_np set_b out_n vdd_cal vdd_cal sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* sr latch, cross-coupled nands
xset_pa dec set_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_pb dec dec_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_na dec set_b set_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_nb set_mid dec_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_pa dec_b reset_b vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_pb dec_b dec vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_na dec_b reset_b reset_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_nb reset_mid dec vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw_inp inp vss cparasitic c=5f
xw_inn inn vss cparasitic c=5f
xw_clkb clkb vss cparasitic c=8f
xw_tail tail vss cparasitic c=10f
xw_drain_p drain_p vss cparasitic c=8f
xw_drain_n drain_n vss cparasitic c=8f
xw_out_p out_p vss cparasitic c=4f
xw_out_n out_n vss cparasitic c=4f
xw_set set_b vss cparasitic c=2f
xw_reset reset_b vss cparasitic c=2f
xw_dec dec vss cparasitic c=6f
xw_dec_b dec_b vss cparasitic c=2f

.ends strongarm
