.subckt input_mux vdd vss out sen sel_ref sel_sen dis

* complements
* small inverters, each drives one minimum pmos gate or the dummy
xm1 sel_ref_n sel_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 sel_ref_n sel_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm3 sel_sen_n sel_sen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 sel_sen_n sel_sen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm5 dis_n dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm6 dis_n dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* reference gate and capacitor
* about 1 kohm below 0.4 V, the drop is common to both gates
xm7 out sel_ref ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum, nearly off below 0.4 V, kept for its small junctions to the well at vdd
xm8 out sel_ref_n ref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 2.0 pF
xc1 ref vss cap_cmim w=36.5u l=36.5u

* sensor gate
* a copy of the reference gate
xm9 out sel_sen sen vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 out sel_sen_n sen vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* discharge
* 280 ohm at ss, 125 C, 1.08 V against 430 ohm
xm11 out dis vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* dummy on the complement of dis, sized to the share of charge that xm11 leaves on out
* a half-width dummy overcorrected, since only about 17% of xm11's channel charge reaches out
xm12 out dis_n out vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends
