.subckt delay_stage vdd vss in out pbias nbias

* starving sources
* pmos starve: l=1u for output resistance and matching, sized with nbias copy for equal rise and fall
xmps hp pbias vdd vdd sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* nmos starve: 12 fingers of the bias unit (0.15u/1u), ratio to the nbias diode sets the stage current
xmns hn nbias vss vss sg13_lv_nmos w=1.8u l=1u ng=12 as=0.612p ad=0.612p ps=4.28u pd=4.28u

* inverter
* minimum size, small input load on the previous tap
xmp out in hp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn out in hn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends delay_stage
