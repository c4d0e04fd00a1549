.subckt lna_core gate src out vdd vss ibias b0 b1 b2 b3 bn0 bn1 bn2 bn3

* input device and cascode
* m1: 32 fingers of 3.75 um, 10.5 mS at 700 uA, drawn as four groups of eight with the
* mirror strings between them. the kit draws one length error a device, which as a single
* 32-finger device gave a ratio sigma of 3.4% alone. single-finger devices cost 0.4 dB of gain.
xm1_0 m1_drain gate src vss sg13_lv_nmos w=30u l=0.13u ng=8 as=5.981p ad=5.7p ps=35.06u pd=33.04u
xm1_1 m1_drain gate src vss sg13_lv_nmos w=30u l=0.13u ng=8 as=5.981p ad=5.7p ps=35.06u pd=33.04u
xm1_2 m1_drain gate src vss sg13_lv_nmos w=30u l=0.13u ng=8 as=5.981p ad=5.7p ps=35.06u pd=33.04u
xm1_3 m1_drain gate src vss sg13_lv_nmos w=30u l=0.13u ng=8 as=5.981p ad=5.7p ps=35.06u pd=33.04u
* m2: 80 um keeps its drain load on the tank small and its gate-source drop low, which leaves
* m1's drain at 0.44 V at tt and 0.33 V at ff_hot
xm2 out cascode_gate m1_drain vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
* cex: 1.45 pF, with cgs1 gives ct of about 1.53 pF for the input resonance at 897 MHz
xcex gate src cap_cmim w=31u l=31u

* cascode gate bias
* two diodes fed from a copy of the reference hold the cascode gate near 0.98 V at tt, so
* m1's drain and the mirror ratio no longer follow the supply. mp_1 keeps 0.1 V across it at
* 1.08 V. at ss_cold it runs out of headroom and the gate sits just below vdd, as before.
* mt: long, for 0.9 uA from mirror_gate that moves little with its drain voltage
xmt reference_copy mirror_gate vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mp: 1:1, long for output resistance
xmp_0 reference_copy reference_copy vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_1 cascode_bias reference_copy vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mc: two diodes, each three fingers in series at m1's length, so the bias follows m1 and
* m2 over process and temperature. one 0.5 um finger each gave the cascode gate a sigma of
* 22 mV over 40 seeds, against 9 mV here, and the ratio moves by 8.5 a volt of it.
xmc_0_0 cascode_bias cascode_bias cascode_0_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_0_1 cascode_0_1 cascode_bias cascode_0_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_0_2 cascode_0_2 cascode_bias cascode_mid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_1_0 cascode_mid cascode_mid cascode_1_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_1_1 cascode_1_1 cascode_mid cascode_1_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmc_1_2 cascode_1_2 cascode_mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* the rc keeps the gate quiet on chip whatever the supply impedance
xrcg cascode_bias cascode_gate vss rhigh w=0.5u l=5u
xccg cascode_gate vss cap_cmim w=26u l=26u

* bias mirror, ratio 16
* mb: nine strings of three m1 fingers in series, 27 fingers and 13 um2 of gate where
* two fingers gave a ratio sigma of 8%. stacking brings their current at m1's gate
* voltage down to the reference. a source resistor doing the same set the ratio by its
* own value and moved it by 15% at the resistor corners. the stacks pull less with drain
* voltage than m1, which is why the cascode gate is held against the supply.
* m2r copies m2 at 1/16, so mb sees the drain voltage of m1 at every supply.
* mq shifts the loop down from ibias to the diode node and keeps m2r saturated,
* and md sinks the 1 to 2 uA of mq.
xmb_0_0 mirror_drain mirror_gate mirror_0_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_0_1 mirror_0_1 mirror_gate mirror_0_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_0_2 mirror_0_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_1_0 mirror_drain mirror_gate mirror_1_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_1_1 mirror_1_1 mirror_gate mirror_1_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_1_2 mirror_1_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_2_0 mirror_drain mirror_gate mirror_2_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_2_1 mirror_2_1 mirror_gate mirror_2_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_2_2 mirror_2_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_3_0 mirror_drain mirror_gate mirror_3_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_3_1 mirror_3_1 mirror_gate mirror_3_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_3_2 mirror_3_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_4_0 mirror_drain mirror_gate mirror_4_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_4_1 mirror_4_1 mirror_gate mirror_4_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_4_2 mirror_4_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_5_0 mirror_drain mirror_gate mirror_5_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_5_1 mirror_5_1 mirror_gate mirror_5_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_5_2 mirror_5_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_6_0 mirror_drain mirror_gate mirror_6_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_6_1 mirror_6_1 mirror_gate mirror_6_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_6_2 mirror_6_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_7_0 mirror_drain mirror_gate mirror_7_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_7_1 mirror_7_1 mirror_gate mirror_7_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_7_2 mirror_7_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_8_0 mirror_drain mirror_gate mirror_8_1 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_8_1 mirror_8_1 mirror_gate mirror_8_2 vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
xmb_8_2 mirror_8_2 mirror_gate mirror_source vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
* about 220 ohm: trims the ratio to 15.85 at m1's drain voltage of 0.44 V, where its
* barrier lowering is weaker, and for the dc drop across ls and the current of md
xrmb mirror_source vss vss rppd w=1u l=0.58u
xm2r ibias cascode_gate mirror_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* narrow and short for a source-gate drop of about 0.4 V, which keeps m2r saturated
xmq mirror_gate mirror_drain ibias ibias sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long, so that its current is a small part of ibias
xmd mirror_gate mirror_gate vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* loop compensation: 2 pF with a 5.6 kohm zero near 14 MHz. a reference pin of 1 pF puts
* the ibias pole below the crossover, and the zero holds 57 to 72 degrees at tt from
* 15 fF to 1 pF on the pin (54 at 2 pF)
xcgate mirror_gate gate_zero cap_cmim w=36u l=36u
xrz gate_zero vss vss rhigh w=0.5u l=2u
* rg of 20 kohm: more would slow the gate, which settles with rg and the 16.5 pF of cdc and ct
xrg mirror_gate gate vss rhigh w=0.5u l=6.7u

* tank fixed part
* sets code 0 near 996 MHz with ltank 15 nH on the extracted core, which keeps every
* in-band step within 8 to 12 MHz at both cap corners
xctank out vss cap_cmim w=30.15u l=30.15u

* tuning bank
* unit 52.4 fF, about 9.5 MHz a code at 900 MHz on the extracted core, with the 9 fF
* of an off switch in series.
* switch 10 um for 65 ohm on, a series q of 42 or more at 900 MHz.
* each 180 kohm rhigh returns to the complement of its bit, so an off drain sits at vdd
* and no current flows in either state.

* bit 0
xcap_b0_0 out sw_b0_0 cap_cmim w=5.86u l=5.86u
xsw_b0_0 sw_b0_0 b0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b0_0 sw_b0_0 bn0 vss rhigh w=0.5u l=60u

* bit 1
xcap_b1_0 out sw_b1_0 cap_cmim w=5.86u l=5.86u
xsw_b1_0 sw_b1_0 b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b1_0 sw_b1_0 bn1 vss rhigh w=0.5u l=60u
xcap_b1_1 out sw_b1_1 cap_cmim w=5.86u l=5.86u
xsw_b1_1 sw_b1_1 b1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b1_1 sw_b1_1 bn1 vss rhigh w=0.5u l=60u

* bit 2
xcap_b2_0 out sw_b2_0 cap_cmim w=5.86u l=5.86u
xsw_b2_0 sw_b2_0 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b2_0 sw_b2_0 bn2 vss rhigh w=0.5u l=60u
xcap_b2_1 out sw_b2_1 cap_cmim w=5.86u l=5.86u
xsw_b2_1 sw_b2_1 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b2_1 sw_b2_1 bn2 vss rhigh w=0.5u l=60u
xcap_b2_2 out sw_b2_2 cap_cmim w=5.86u l=5.86u
xsw_b2_2 sw_b2_2 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b2_2 sw_b2_2 bn2 vss rhigh w=0.5u l=60u
xcap_b2_3 out sw_b2_3 cap_cmim w=5.86u l=5.86u
xsw_b2_3 sw_b2_3 b2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b2_3 sw_b2_3 bn2 vss rhigh w=0.5u l=60u

* bit 3
xcap_b3_0 out sw_b3_0 cap_cmim w=5.86u l=5.86u
xsw_b3_0 sw_b3_0 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_0 sw_b3_0 bn3 vss rhigh w=0.5u l=60u
xcap_b3_1 out sw_b3_1 cap_cmim w=5.86u l=5.86u
xsw_b3_1 sw_b3_1 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_1 sw_b3_1 bn3 vss rhigh w=0.5u l=60u
xcap_b3_2 out sw_b3_2 cap_cmim w=5.86u l=5.86u
xsw_b3_2 sw_b3_2 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_2 sw_b3_2 bn3 vss rhigh w=0.5u l=60u
xcap_b3_3 out sw_b3_3 cap_cmim w=5.86u l=5.86u
xsw_b3_3 sw_b3_3 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_3 sw_b3_3 bn3 vss rhigh w=0.5u l=60u
xcap_b3_4 out sw_b3_4 cap_cmim w=5.86u l=5.86u
xsw_b3_4 sw_b3_4 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_4 sw_b3_4 bn3 vss rhigh w=0.5u l=60u
xcap_b3_5 out sw_b3_5 cap_cmim w=5.86u l=5.86u
xsw_b3_5 sw_b3_5 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_5 sw_b3_5 bn3 vss rhigh w=0.5u l=60u
xcap_b3_6 out sw_b3_6 cap_cmim w=5.86u l=5.86u
xsw_b3_6 sw_b3_6 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_6 sw_b3_6 bn3 vss rhigh w=0.5u l=60u
xcap_b3_7 out sw_b3_7 cap_cmim w=5.86u l=5.86u
xsw_b3_7 sw_b3_7 b3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb_b3_7 sw_b3_7 bn3 vss rhigh w=0.5u l=60u

.ends lna_core
