.subckt delay_stage vdd vss in out pbias nbias

* starved inverter
* pmos starve: l=1u for output resistance and matching, a little slow against the nmos
* because the flip-flops need about 100 ps more setup for a falling tap than for a rising one
xmps hp pbias vdd vdd sg13_lv_pmos w=1.05u l=1u as=0.357p ad=0.357p ps=2.78u pd=2.78u
* nmos starve: 7 fingers of the bias unit (0.15u/1u), ratio to the nbias diode sets the stage current
xmns hn nbias vss vss sg13_lv_nmos w=1.05u l=1u ng=7 as=0.357p ad=0.357p ps=2.78u pd=2.78u
* minimum size, small load on the buffered input
xmp ramp in hp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn ramp in hn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffer
* two static inverters square up the ramp, so every stage and flip-flop sees a sharp edge and a settled rail;
* with the ramp itself on the taps the line shrank the clock pulse by about 60 ps a stage and lost it at trim code 7
xmp1 ramp_b ramp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 ramp_b ramp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drives the next stage, one flip-flop and the tap wire
xmp2 out ramp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 out ramp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends delay_stage
