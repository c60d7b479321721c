.subckt delay_bias vdd vss ib trim0 trim1 trim2 pbias nbias

* input mirror
* ib diode: four 1u/1u units, low vsg leaves headroom for the cascoded sink that drives ib
xmib ib ib vdd vdd sg13_lv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy of 3/4 ib into the nbias diode
xmcopy nbias ib vdd vdd sg13_lv_pmos w=3u l=1u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* supply term
* vdd less two diode drops across the resistor, so the starving current rises with vdd
* diode at about 2.4 uA, 0.45 V drop
xmsup sup sup vdd vdd sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 180 kohm of rppd, the tighter of the kit's resistors at corners
xrsup sup nbias vss rppd w=0.5u l=350u b=0

* nbias diode
* 14 fixed units of 0.15u/1u plus binary legs of 2, 4 and 8 units; the resistor current rises as the diode widens,
* so one step of 2 units moves the delay by about 5%
xmnd nbias nbias vss vss sg13_lv_nmos w=2.1u l=1u ng=14 as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmleg0 nbias nbias leg0 vss sg13_lv_nmos w=0.3u l=1u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmleg1 nbias nbias leg1 vss sg13_lv_nmos w=0.6u l=1u ng=4 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmleg2 nbias nbias leg2 vss sg13_lv_nmos w=1.2u l=1u ng=8 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* trim switches
* wide and short, a few mV in triode at the leg current
xmsw0 leg0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsw1 leg1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsw2 leg2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pbias
* 6 units from nbias into the pmos diode, the stage pmos gets about 0.6 of the nmos current since the buffer threshold sits below mid-rail
xmnp pbias nbias vss vss sg13_lv_nmos w=0.9u l=1u ng=6 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias decoupling
* holds pbias to vdd and nbias to vss through supply and ground steps from the stop tree and flip-flops
xcpbias pbias vdd cap_cmim w=8u l=8u
xcnbias nbias vss cap_cmim w=8u l=8u
.ends delay_bias
