.subckt delay_bias vdd vss ib clk tap2 tap4 tap5 tap7 tap8 tap9 trim0 trim1 trim2 pbias nbias

* reference
* ib diode, four units of 0.5 uA
xmib ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u

* stage current
* a fixed 1.5 uA floor, so that eight stages stay slower than one period at ff, -40 C (about 6 ns there
* with the wire loads); 2.5 uA was too fast once the stage had five units
xmfloor nbias ib vdd vdd sg13_lv_pmos w=1.5u l=1u ng=3 as=0.255p ad=0.255p ps=2.52u pd=2.52u
* up to 12 uA more through xmvar, whose gate is the loop capacitor
* 12 uA, so that eight stages reach one period at ss, -40 C; the detector captures up to 4T, so a faster end is safe
xmlimit lim ib vdd vdd sg13_lv_pmos w=12u l=1u ng=24 as=2.04p ad=2.04p ps=20.16u pd=20.16u
* strong enough for 8 uA with vctrl at 0 V at ss, -40 C; the 20 kohm in its source holds down its
* transconductance where it carries little current (ff, -40 C), which sets the dither there
xrvar lim var vss rhigh w=0.5u l=7.4u b=0
xmvar nbias vctrl var vdd sg13_lv_pmos w=3u l=1u ng=2 as=0.51p ad=0.51p ps=4.68u pd=4.68u

* bias diodes
* one unit of the stage devices each; the stage draws five times the diode current while its ramp moves
xmnd nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnp pbias nbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* holds pbias to vdd and nbias to vss against the kicks of ten switching stages
xcpbias pbias vdd cap_cmim w=8u l=8u
xcnbias nbias vss cap_cmim w=8u l=8u

* sampling clock
* two inverters from clk at the fanout of the line input's two, so that the detector samples on the line's own
* edge with its 100 fF of clocks and wire; the 0 to 7 trim units of about 12 fF on the middle node are meant
* to move the lock point by about 15 ps each
xmc1 clk_trim clk vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=4 as=0.612p ad=0.612p ps=5.28u pd=5.28u
xmc2 clk_trim clk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 as=0.306p ad=0.306p ps=2.88u pd=2.88u
xctrim0 trim_cap0 vss cap_cmim w=2.8u l=2.8u
xctrim1 trim_cap1 vss cap_cmim w=4u l=4u
xctrim2 trim_cap2 vss cap_cmim w=5.65u l=5.65u
xmtrim0 clk_trim trim0 trim_cap0 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtrim1 clk_trim trim1 trim_cap1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmtrim2 clk_trim trim2 trim_cap2 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmc5 sample clk_trim vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8 as=1.632p ad=1.632p ps=13.3u pd=13.3u
xmc6 sample clk_trim vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.08u pd=7.08u

* phase detector
* taps 2, 4, 5, 7, 8 and the dummy tap 9 sampled on the next rising edge of the line input
* near lock, with eight stages between 8T/9 and 8T/7, taps 5 and 7 read low and tap 9 high (odd taps
* invert), and tap 8 decides in fine steps; elsewhere taps 2 and 4 tell eight stages shorter than T from
* longer for anything up to 4T and a coarse pump helps, so the loop cannot settle on a harmonic
xff2 vdd vss tap2 sample q2 tspc_ff
xff4 vdd vss tap4 sample q4 tspc_ff
xff5 vdd vss tap5 sample q5 tspc_ff
xff7 vdd vss tap7 sample q7 tspc_ff
xff8 vdd vss tap8 sample q8 tspc_ff
xff9 vdd vss tap9 sample q9 tspc_ff

* near = not (q5 or q7 or not q9), far its complement
xmi9p q9_n q9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi9n q9_n q9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn1p near q5 nr1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmn2p nr1 q7 nr2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmn3p nr2 q9_n vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmn1n near q5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2n near q7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn3n near q9_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfarp far near vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfarn far near vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ahead = not (q2 or q4), high while eight stages take less than T
xmh1p ahead q2 nh1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmh2p nh1 q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmh1n ahead q2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmh2n ahead q4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slow_n = not (near and q8 or far and ahead), low when the line is too fast
xma1 slow_n near ma1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma2 ma1 q8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma3 slow_n far ma3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma4 ma3 ahead vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma5 mp1 near vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma6 mp1 q8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma7 slow_n far mp1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma8 slow_n ahead mp1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* far from lock a coarse pump of 2 uA adds to the fine one, up while ahead, down otherwise
* far_up_n = not (far and ahead), far_down = not (near or ahead)
xmf1 far_up_n far vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf2 far_up_n ahead vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf3 far_up_n far mf3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf4 mf3 ahead vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf5 far_down near vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf6 far_down ahead vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf7 far_down near mf7 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmf8 mf7 ahead vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* charge pump
* about 0.07 uA for 4 ns moves vctrl by 0.28 mV on 1 pF. With five-unit stages the bias nodes lag vctrl
* by several cycles, so a bang-bang loop swings over as many pump steps; at 0.35 uA that was 23 ps a
* stage at tt and 43 at ff, -40 C, where little current flows in xmvar (start-up bench, extracted)
* the up source is a 0.5u unit of the ib mirror at 8.4 times its length, 65 to 73 nA, and the down source
* a copy of it through xmfref and xmfnd, 65 to 85 nA (operating points at the corners and crossings);
* copies of the bias diodes would kick pbias and nbias each time the pump turns
xmup_src up_src ib vdd vdd sg13_lv_pmos w=0.5u l=8.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmup_sw vctrl slow_n up_src vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdn_sw vctrl slow_n dn_src vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdn_src dn_src nfine vss vss sg13_lv_nmos w=0.5u l=8.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the down source's reference: a copy of xmup_src into a diode that is a copy of xmdn_src, so that both
* fine currents come from devices of one geometry; mirrored from nsink's 1u diode, the down source gave
* 156 nA against 72 nA up at tt and 200 against 70 at ss, -40 C (operating points of the pump, scratch),
* and the loop ramped up for some 25 cycles and fell back in 12, 114 ps over eight stages (start-up bench)
xmfref nfine ib vdd vdd sg13_lv_pmos w=0.5u l=8.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfnd nfine nfine vss vss sg13_lv_nmos w=0.5u l=8.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfup_src fup_src ib vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xmfup_sw vctrl far_up_n fup_src vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfdn_sw vctrl far_down fdn_src vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfdn_src fdn_src nsink vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
* sink reference, 0.5 uA into one nmos unit
xmsink_src nsink ib vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsink nsink nsink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loop capacitor
* starts discharged at power-up, which is the fast end of the range
xcloop vctrl vss cap_cmim w=26u l=26u
.ends delay_bias
