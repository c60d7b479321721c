.subckt delay_stage vdd vss in out pbias nbias

* starving devices
* two units of the bias diodes, 7 to 15 uA at lock over the corners
* l=0.5u keeps their drains small: charge shared from hp or hn jumps the ramp by c(hp)/c(ramp) x vdd at each edge
xmps hp pbias vdd vdd sg13_lv_pmos w=3u l=0.5u ng=2 as=0.51p ad=0.255p ps=4.68u pd=1.84u
xmns hn nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=2 as=0.17p ad=0.085p ps=2.68u pd=1.34u

* switches
* minimum size, next to the ramp, so that only their junctions share charge with it
xmp ramp in hp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn ramp in hn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ramp capacitor
* 3.8 fF, about 70% of the node, so the delay goes as C x vdd / 2I
xcramp ramp vss cap_cmim w=1.6u l=1.6u

* output buffer
* the first inverter trips a little below vdd/2, so a falling ramp takes 6 to 27% longer than a rising one
xmp1 ramp_b ramp vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmn1 ramp_b ramp vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* drives the next stage, one flip-flop and the tap wire
xmp2 out ramp_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 out ramp_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends delay_stage
