.subckt tspc_ff vdd vss d clk q

* input stage, follows d while clk is low
* pmos stack 4x the nmos: x must rise before clk freezes it, while a rising d can still pull x low after the edge,
* so a falling tap needs more setup than a rising one (about 100 ps here, 160 ps with a minimum stack)
xmp1 x1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 x clk x1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* minimum nmos keeps the load on the tap and the crowbar current small
xmn1 x d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* precharge and evaluate
* y is dynamic while clk is high, nmos stack wider than the precharge pmos to hold it low against leakage
xmp3 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 y x y1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 y1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
xmp4 qb y vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4 qb clk q1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn5 q1 y vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter
* isolates the dynamic qb node from the load on q
xmp6 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn6 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tspc_ff
