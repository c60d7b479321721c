.subckt delay_stage vdd vss in out pbias nbias

* starving devices
* five units of the bias diodes, so that 10 uA of diode current at ss, -40 C gives 50 uA a stage and eight
* stages reach one period with the extracted loads; l=0.5u for matching at a short drain
xmps hp pbias vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=5 as=1.08p ad=1.08p ps=5.94u pd=5.94u
xmns hn nbias vss vss sg13_lv_nmos w=2.5u l=0.5u ng=5 as=0.36p ad=0.36p ps=2.94u pd=2.94u

* switches
* 1.2u and 0.6u, so that at ss, -40 C they pass the 50 uA with little drop; narrower ones set the
* fast end there and left the line a period short of range
xmp ramp in hp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn ramp in hn vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ramp capacitor
* 2.2 fF, with about 4 fF of wire and 2 fF of gates and junctions; a 1.6u plate made the fast end at
* ss, -40 C only 8% faster than one period
xcramp ramp vss cap_cmim w=1.2u l=1.2u

* output buffer
* the first inverter at three to one trips near vdd/2
xmp1 ramp_b ramp vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmn1 ramp_b ramp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* drives the next stage's switches, two flip-flop inputs and about 9 fF of tap wire
xmp2 out ramp_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmn2 out ramp_b vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends delay_stage
