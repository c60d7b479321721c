.subckt delay_bias vdd vss ib clk_n tap4 tap5 tap7 tap8 trim0 trim1 trim2 pbias nbias

* reference
* ib diode, four units of 0.5 uA
xmib ib ib vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u

* stage current
* a fixed 4 uA floor, so that eight stages stay slower than one period at ff, -40 C
xmfloor nbias ib vdd vdd sg13_lv_pmos w=4u l=1u ng=8 as=0.68p ad=0.68p ps=6.72u pd=6.72u
* up to 12 uA more through xmvar, whose gate is the loop capacitor
* the limit keeps the fast end of the range between T/2 and T at the slow corners
xmlimit lim ib vdd vdd sg13_lv_pmos w=12u l=1u ng=24 as=2.04p ad=2.04p ps=20.16u pd=20.16u
* long and weak, about 11 ps of line delay a mV near lock at tt
xmvar nbias vctrl lim vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias diodes
* one unit of the stage devices each; the stage draws twice the diode current while its ramp moves
xmnd nbias nbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnp pbias nbias vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd pbias pbias vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* holds pbias to vdd and nbias to vss against the kicks of ten switching stages
xcpbias pbias vdd cap_cmim w=8u l=8u
xcnbias nbias vss cap_cmim w=8u l=8u

* sampling clock
* follows the line input, with 0 to 7 trim units of about 2 fF on its input node
xmc1 clk_trim clk_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc2 clk_trim clk_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xctrim0 trim_cap0 vss cap_cmim w=1.15u l=1.15u
xctrim1 trim_cap1 vss cap_cmim w=1.63u l=1.63u
xctrim2 trim_cap2 vss cap_cmim w=2.3u l=2.3u
xmtrim0 clk_trim trim0 trim_cap0 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtrim1 clk_trim trim1 trim_cap1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtrim2 clk_trim trim2 trim_cap2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc3 sample_n clk_trim vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc4 sample_n clk_trim vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc5 sample sample_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmc6 sample sample_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phase detector
* taps 4, 5, 7 and 8 sampled on the next rising edge of the line input
* near lock, with eight stages between 0.8T and 1.14T, taps 5 and 7 (inverting) both read low and tap 8 decides;
* elsewhere tap 4 tells eight stages shorter than T from longer for anything up to 2T, so the loop cannot settle
* on a harmonic from either end of its range
xff4 vdd vss tap4 sample q4 tspc_ff
xff5 vdd vss tap5 sample q5 tspc_ff
xff7 vdd vss tap7 sample q7 tspc_ff
xff8 vdd vss tap8 sample q8 tspc_ff
xmi4p q4_n q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi4n q4_n q4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* near = not (q5 or q7), far its complement
xmn1p near q5 nr1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2p nr1 q7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1n near q5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2n near q7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmfarp far near vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmfarn far near vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slow_n = not (near and q8 or far and q4_n), low when the line is too fast
xma1 slow_n near ma1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma2 ma1 q8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma3 slow_n far ma3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma4 ma3 q4_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xma5 mp1 near vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma6 mp1 q8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma7 slow_n far mp1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xma8 slow_n q4_n mp1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* far from lock a coarse pump of 2 uA adds to the 0.5 uA fine one: up when q4 is low, down when high
* far_up_n = not (far and q4_n), far_down = not (near or q4_n)
xmf1 far_up_n far vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf2 far_up_n q4_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf3 far_up_n far mf3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf4 mf3 q4_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmf5 far_down near vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf6 far_down q4_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf7 far_down near mf7 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmf8 mf7 q4_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* charge pump
* 0.5 uA for 4 ns moves vctrl by 2 mV on 1 pF, a few ps of line delay a cycle near lock
xmup_src up_src ib vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmup_sw vctrl slow_n up_src vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdn_sw vctrl slow_n dn_src vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdn_src dn_src nsink vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
