.include delay_stage.spice
.include delay_bias.spice
.include tspc_ff.spice

.subckt tdc_core vdd vss clk line_en stop ib trim0 trim1 trim2 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7

* clock buffer
* the line and its loop run whenever the block is powered, so line_en gates only the stop tree
* the line input carries one stage's switches (1.2u and 0.6u) and about 6 fF of wire, two thirds of a
* stage output's load, so its 1.2u/0.6u inverter gives about the edge of a stage's 1.8u/0.9u one
xmg1 clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg2 clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg5 line clk_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmg6 line clk_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bias
xbias vdd vss ib clk s_2 s_4 s_5 s_7 s_8 s_9 trim0 trim1 trim2 pbias nbias delay_bias

* delay line
* the first dummy is held static and only matches the row end, the last one loads s_8 like a real next stage
xdummy0 vdd vss vss s_0 pbias nbias delay_stage
xstage1 vdd vss line s_1 pbias nbias delay_stage
xstage2 vdd vss s_1 s_2 pbias nbias delay_stage
xstage3 vdd vss s_2 s_3 pbias nbias delay_stage
xstage4 vdd vss s_3 s_4 pbias nbias delay_stage
xstage5 vdd vss s_4 s_5 pbias nbias delay_stage
xstage6 vdd vss s_5 s_6 pbias nbias delay_stage
xstage7 vdd vss s_6 s_7 pbias nbias delay_stage
xstage8 vdd vss s_7 s_8 pbias nbias delay_stage
xdummy9 vdd vss s_8 s_9 pbias nbias delay_stage

* stop tree
* a root nand, which holds the flip-flops while line_en is low, into three branch inverters of three clocks each
* 2u/1u at every level, 2:1 for equal edges, each branch drives three clocks and about 19 fF of wire;
* the flip-flops' rising and falling setups move apart as the clock edge slows, and at 1u/0.5u they were
* 46 ps apart at ss, -40 C against 17 ps at 2u/1u (decision-point sweep of the schematic flip-flop, scratch
* run); the stop toggles once a conversion, so the wider tree costs no standing power
xmr1 stop_b stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 stop_b line_en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 stop_b stop root vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 root line_en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1p ck_1 stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1n ck_1 stop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2p ck_2 stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n ck_2 stop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb3p ck_3 stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3n ck_3 stop_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* flip-flops
xff1 vdd vss s_1 ck_1 tap_q0 tspc_ff
xff2 vdd vss s_2 ck_1 tap_q1 tspc_ff
xff3 vdd vss s_3 ck_1 tap_q2 tspc_ff
xff4 vdd vss s_4 ck_2 tap_q3 tspc_ff
xff5 vdd vss s_5 ck_2 tap_q4 tspc_ff
xff6 vdd vss s_6 ck_2 tap_q5 tspc_ff
xff7 vdd vss s_7 ck_3 tap_q6 tspc_ff
xff8 vdd vss s_8 ck_3 tap_q7 tspc_ff
xffdummy vdd vss s_9 ck_3 q_dummy tspc_ff

* tap loads
* the phase detector samples taps 2, 4, 5, 7 and 8, so the other taps carry the same gate load
* gate-only copies of a flip-flop's d input
xmload1p vdd s_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmload1n vss s_1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmload3p vdd s_3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmload3n vss s_3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmload6p vdd s_6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmload6n vss s_6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends tdc_core
