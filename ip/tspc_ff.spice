.subckt tspc_ff vdd vss d clk q

* local inverted clock for the input stage's pull-down
* minimum size, it loads only the gate of mn1b
xmib_p clk_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmib_n clk_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input stage, follows d while clk is low and holds x while clk is high
* without mn1b a rising d after the clock edge still pulled x low and stopped y from discharging, so the
* flip-flop read a rising tap up to 165 ps after its clock (tdc bench, extracted, ss, -40 C)
* 1.5u, so that a falling d lifts x through the pmos stack in step with the nmos side at ss, -40 C
xmp1 x1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* wide, so that the stack's clocked half adds little to the d side
xmp2 x clk x1 vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* 0.6u and 0.5u, with mp1 and the evaluate stack, put the rising and the falling setup within 30 ps of
* each other at the four corners (tspc_setup bench, schematic); the delay line drives d, and the taps
* that no detector flip-flop samples carry a dummy load equal to mp1 and mn1
xmn1b x clk_b xn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1 xn d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* precharge and evaluate
* minimum precharge pmos, only y's junction and the clock load count
xmp3 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.6u, a fast evaluation, so that a partly risen x still discharges y at ss, -40 C; 0.3u left the
* falling setup 48 ps longer than the rising one there
xmn2 y x y1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3 y1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output stage
* 0.3u, sets the clock-to-q delay together with the output inverter
xmp4 qb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* minimum clocked nmos, to offset the clock load of mp2
xmn4 qb clk q1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.3u, the other half of the qb pull-down stack
xmn5 q1 y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
* isolates the dynamic qb node from the load on q
xmp6 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn6 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tspc_ff
