.subckt tspc_ff vdd vss d clk q

* input stage, follows d while clk is low
* a falling d must lift x through the pmos stack before the clock edge shuts mp2, while a rising d can
* still pull x low after the edge, so the stage is balanced by delaying the rising side (tspc_setup bench)
* kept at 0.6u, the delay line drives d and carries a dummy load equal to it
xmp1 x1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* wide, its charge on the rising clock edge lifts x and holds off a late rising d, in step with the slow corners
xmp2 x clk x1 vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* long, so that x falls slowly enough to meet the falling side at tt and ff
xmn1 x d vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge and evaluate
* minimum precharge pmos, only y's junction and the clock load count
xmp3 y clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* nmos stack wider than the precharge pmos, holds y low against leakage while clk is high
xmn2 y x y1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 y1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
