.subckt charge_source vdd vss ibias out ib_cmp ib_dly

* input diode
* the resistor sets the mirror's vsd, and its far end (ibias) serves as the cascode gate
* mirror device and its degeneration, the same as the output's
xm1 s1 x rm1 vdd sg13_lv_pmos w=6u l=5u ng=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xr4 vdd rm1 vss rppd w=0.5u l=30.6u b=4
* cascode at gm/id about 18 for a low vdsat
xm2 x ibias s1 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 80 kohm, 0.16 V at 2 uA, rppd for its small spread and temperature coefficient
xr1 x ibias vss rppd w=0.5u l=30.6u b=4

* output
* in the ramps' band its noise is white channel noise, which the degeneration cuts
* over 80 kohm it gives 40% less noise power than a bare 1.5u/5u device, and its lower vsg pays for the 0.16 V drop
xm3 s3 gate rm3 vdd sg13_lv_pmos w=6u l=5u ng=8 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xr5 vdd rm3 vss rppd w=0.5u l=30.6u b=4
* as xm2, saturated up to out = 0.4 V at ss, 1.08 V
xm4 out ibias s3 vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate filter
* the 2 us corner ends the input side's noise below the ramps' band
* 2 Mohm, no dc current flows through it
xr2 x gate vss rhigh w=0.5u l=33.1u b=19
* 1 pF to vdd so that the gate follows the supply
xc1 gate vdd cap_cmim w=26u l=26u

* copy for the nmos diode
* 1 uA, half of xm1 in fingers of the same width, over twice its resistor
xm5 s5 x rm5 vdd sg13_lv_pmos w=3u l=5u ng=4 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xr6 vdd rm5 vss rppd w=0.5u l=30.6u b=9
* half of xm2
xm6 ncas ibias s5 vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 180 kohm, 0.18 V at 1 uA
xr3 ncas ngate vss rppd w=0.5u l=34.4u b=9

* nmos diode
* cascode at gm/id about 25
xm7 ngate ncas s7 vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/id about 25, the low vgs keeps xm6 saturated at ss, -40 C, 1.08 V
xm8 s7 ngate vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* comparator bias
* 2 uA, twice xm7 and xm8
xm9 ib_cmp ncas s9 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm10 s9 ngate vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* delay line bias
* 2 uA, twice xm7 and xm8
xm11 ib_dly ncas s11 vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm12 s11 ngate vss vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

.ends
