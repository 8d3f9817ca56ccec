.subckt tuner clk rst_n test_en ci5 ci4 ci3 ci2 ci1 ci0 cmp sq tune cmp_clk c5 c4 c3 c2 c1 c0 done vdd vss

* input bridges
aadc [clk rst_n test_en ci5 ci4 ci3 ci2 ci1 ci0 cmp]
+ [d_clk d_rst_n d_test_en d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmp] tuner_in

* logic
alogic [d_clk d_rst_n d_test_en d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cmp]
+ [d_sq d_tune d_cmp_clk d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done] tuner_logic

* output bridges
adac [d_sq d_tune d_cmp_clk d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done]
+ [a_sq a_tune a_cmp_clk a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_done] tuner_out

* Bridge and logic delays are set to 100 ps in place of the 1 ns default. sq and cmp_clk take
* the same path through them, so only the gates below and in inmux add skew.
.model tuner_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model tuner_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* The vvp path holds $ROOT, which signoff expands only in a deck and the files it includes,
* so this file must reach the deck by .include rather than as a listed cell.
.model tuner_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tuner.vvp"] delay=100p

* sq, tune and cmp_clk each drive a few gates
xbsq a_sq vss vss vdd vdd sq sky130_fd_sc_hd__buf_2
xbtune a_tune vss vss vdd vdd tune sky130_fd_sc_hd__buf_2
xbclk a_cmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* code bits fan out over the dac tree
xbc5 a_c5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_4
xbc4 a_c4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_4
xbc3 a_c3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_4
xbc2 a_c2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_4
xbc1 a_c1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_4
xbc0 a_c0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_4
xbdone a_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2

.ends tuner
