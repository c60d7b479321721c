PERIOD-CAP whole conversion, reference then sensor
.include ../ip/period_cap_analog.spice
.include trim.inc

.include lock_start.inc

* The loop capacitor starts near lock, an initial condition that the operating point holds, and the reset
* is released at 530 ns. benches/lock_post.py checks that the loop has settled from the rise of line_en up to
* the reference stop and voids the run where it has not. The capacitor is named as in the flat extracted
* netlist, since ngspice ignores an .ic on a name that does not exist.
* A mismatch sample at tt can start over 300 ps from its own lock point, which the fine pump takes up to 110
* cycles to close, so the loop runs 125 cycles before the reset is released.
.param tready=520n
.ic v(xdut.xtdc.xbias_vctrl)={vctrl_start}
.include conversion.inc

* supply and threshold
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vthreshold vth_source 0 0.3

xdut vdd 0 ibias vth clk sen trim0 trim1 trim2 dis sel_ref sel_sen line_en cmp
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7 period_cap_analog

* control inputs through kit buffers
xin_clk clk_logic clk vdd 0 sg13g2_buf_1
xin_cmp cmp_logic cmp vdd 0 sg13g2_buf_1
xin_tap0 tap_logic0 tap_q0 vdd 0 sg13g2_buf_1
xin_tap1 tap_logic1 tap_q1 vdd 0 sg13g2_buf_1
xin_tap2 tap_logic2 tap_q2 vdd 0 sg13g2_buf_1
xin_tap3 tap_logic3 tap_q3 vdd 0 sg13g2_buf_1
xin_tap4 tap_logic4 tap_q4 vdd 0 sg13g2_buf_1
xin_tap5 tap_logic5 tap_q5 vdd 0 sg13g2_buf_1
xin_tap6 tap_logic6 tap_q6 vdd 0 sg13g2_buf_1
xin_tap7 tap_logic7 tap_q7 vdd 0 sg13g2_buf_1

* control, simulated by Icarus from the RTL
aadc [clk_logic rst_n start cmp_logic tap_logic7 tap_logic6 tap_logic5 tap_logic4 tap_logic3 tap_logic2
+ tap_logic1 tap_logic0] [clk_d rst_n_d start_d cmp_d tap_d7 tap_d6 tap_d5 tap_d4 tap_d3 tap_d2 tap_d1 tap_d0]
+ to_logic
actl [clk_d rst_n_d start_d cmp_d tap_d7 tap_d6 tap_d5 tap_d4 tap_d3 tap_d2 tap_d1 tap_d0]
+ [dis_d sel_ref_d sel_sen_d line_en_d
+ t_ref_d12 t_ref_d11 t_ref_d10 t_ref_d9 t_ref_d8 t_ref_d7 t_ref_d6 t_ref_d5 t_ref_d4 t_ref_d3 t_ref_d2 t_ref_d1 t_ref_d0
+ t_sen_d12 t_sen_d11 t_sen_d10 t_sen_d9 t_sen_d8 t_sen_d7 t_sen_d6 t_sen_d5 t_sen_d4 t_sen_d3 t_sen_d2 t_sen_d1 t_sen_d0
+ ratio_d15 ratio_d14 ratio_d13 ratio_d12 ratio_d11 ratio_d10 ratio_d9 ratio_d8 ratio_d7 ratio_d6 ratio_d5 ratio_d4
+ ratio_d3 ratio_d2 ratio_d1 ratio_d0 done_d err_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/period_cap_ctrl.vvp"] delay=10p
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p)

* reset levels held on the mux pins while rst_n is low
* At the operating point the co-simulator's outputs are still 0, so the 2 uA charged an open ramp node
* to the rail. That point took 2,600 to 3,600 iterations in mismatch samples 3, 5 and 7 (about 700 in the
* others), and in a CI run it failed over to the transient operating point. The ramp's fall at reset also
* left the charge source's gate 8 mV low for the rest of the run, 3.6% more current. The control drives the
* same levels from its first event on.
ahold rst_n_d hold_d hold_inverter
aheld_dis [dis_d hold_d] dis_held_d hold_or
aheld_sel_ref [sel_ref_d hold_d] sel_ref_held_d hold_or
aheld_sel_sen [sel_sen_d hold_d] sel_sen_held_d hold_or
.model hold_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model hold_or d_or(rise_delay=1p fall_delay=1p)

* control outputs through kit buffers
adac [dis_held_d sel_ref_held_d sel_sen_held_d line_en_d] [dis_logic sel_ref_logic sel_sen_logic line_en_logic] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
xout_dis dis dis_logic vdd 0 sg13g2_buf_1
xout_sel_ref sel_ref sel_ref_logic vdd 0 sg13g2_buf_1
xout_sel_sen sel_sen sel_sen_logic vdd 0 sg13g2_buf_1
xout_line_en line_en line_en_logic vdd 0 sg13g2_buf_1

* codes, read out as 0 or 1 V
aread [t_ref_d0 t_ref_d1 t_ref_d2 t_ref_d3 t_ref_d4 t_ref_d5 t_ref_d6 t_ref_d7 t_ref_d8 t_ref_d9 t_ref_d10 t_ref_d11
+ t_ref_d12 t_sen_d0 t_sen_d1 t_sen_d2 t_sen_d3 t_sen_d4 t_sen_d5 t_sen_d6 t_sen_d7 t_sen_d8 t_sen_d9 t_sen_d10
+ t_sen_d11 t_sen_d12 done_d err_d]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 done err] readout
.model readout dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.save v(xdut.xtdc.line) v(xdut.xtdc.s_1) v(xdut.xtdc.s_2) v(xdut.xtdc.s_3) v(xdut.xtdc.s_4) v(xdut.xtdc.s_5)
+ v(xdut.xtdc.s_6) v(xdut.xtdc.s_7) v(xdut.xtdc.s_8) v(xdut.xtdc.ck_2)
+ v(vdd) v(clk) v(dis) v(sel_ref) v(sel_sen) v(line_en) v(cmp) v(xdut.ramp) v(vth) v(done) v(err)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12)
* 1 Tohm from every node to ground, 1 pA at 1 V against the 2 uA ramp: without it the operating point
* at ss, -40 C ended with NaN on every node after gmin and source stepping
* reltol 1e-3 takes 9 minutes a run at tt against 22 at 1e-4, with the same codes and crossing and stop
* times within 25 ps (0.05 LSB), so the bench uses it
* A 100 ps maximum step grows past the line's edges, and a quarter of the time points were rejected; at
* 50 ps 5% are, with 10% fewer iterations.
* KLU takes 6 to 8% less time than Sparse 1.3 for the same time points
.option rshunt=1e12 reltol=1e-3 klu
.tran 100p {tstop} 0 50p

* release edges: the clock edge before each fall of dis
.meas tran release_ref_fall when v(dis)={vmid} fall=1 td=20n
.meas tran release_sen_fall when v(dis)={vmid} fall=2 td=20n
.meas tran edge_ref param='2.05n + tclk*floor((release_ref_fall - 2.05n)/tclk)'
.meas tran edge_sen param='2.05n + tclk*floor((release_sen_fall - 2.05n)/tclk)'

* threshold crossings of the ramp and comparator edges
.meas tran crossing_ref when v(xdut.ramp)=v(vth) rise=1 td=20n
.meas tran crossing_sen when v(xdut.ramp)=v(vth) rise=2 td=20n
.meas tran stop_ref when v(cmp)={vmid} rise=1 td=20n
.meas tran stop_sen when v(cmp)={vmid} rise=2 td=20n

* stop path from the cmp pin to the flip-flops' clocks, the middle branch of the stop tree
.meas tran clocked_ref when v(xdut.xtdc.ck_2)={vmid} rise=1 td=20n
.meas tran clocked_sen when v(xdut.xtdc.ck_2)={vmid} rise=2 td=20n

* conversion from the step that resets both capacitors to the sensor capture
.meas tran conversion_begin when v(line_en)={vmid} rise=1
.meas tran conversion_end when v(line_en)={vmid} fall=1

* captures: dis rises on the edge that takes the reference code, line_en falls on the sensor's
.meas tran capture_ref when v(dis)={vmid} rise=1 td=20n

* codes when done rises, where the run stops
.meas tran r0 find v(r0) when v(done)=0.5 rise=1
.meas tran r1 find v(r1) when v(done)=0.5 rise=1
.meas tran r2 find v(r2) when v(done)=0.5 rise=1
.meas tran r3 find v(r3) when v(done)=0.5 rise=1
.meas tran r4 find v(r4) when v(done)=0.5 rise=1
.meas tran r5 find v(r5) when v(done)=0.5 rise=1
.meas tran r6 find v(r6) when v(done)=0.5 rise=1
.meas tran r7 find v(r7) when v(done)=0.5 rise=1
.meas tran r8 find v(r8) when v(done)=0.5 rise=1
.meas tran r9 find v(r9) when v(done)=0.5 rise=1
.meas tran r10 find v(r10) when v(done)=0.5 rise=1
.meas tran r11 find v(r11) when v(done)=0.5 rise=1
.meas tran r12 find v(r12) when v(done)=0.5 rise=1
.meas tran s0 find v(s0) when v(done)=0.5 rise=1
.meas tran s1 find v(s1) when v(done)=0.5 rise=1
.meas tran s2 find v(s2) when v(done)=0.5 rise=1
.meas tran s3 find v(s3) when v(done)=0.5 rise=1
.meas tran s4 find v(s4) when v(done)=0.5 rise=1
.meas tran s5 find v(s5) when v(done)=0.5 rise=1
.meas tran s6 find v(s6) when v(done)=0.5 rise=1
.meas tran s7 find v(s7) when v(done)=0.5 rise=1
.meas tran s8 find v(s8) when v(done)=0.5 rise=1
.meas tran s9 find v(s9) when v(done)=0.5 rise=1
.meas tran s10 find v(s10) when v(done)=0.5 rise=1
.meas tran s11 find v(s11) when v(done)=0.5 rise=1
.meas tran s12 find v(s12) when v(done)=0.5 rise=1
.meas tran done_level max v(done)
.meas tran err_level max v(err)
.meas tran code_ref param='r0 + 2*r1 + 4*r2 + 8*r3 + 16*r4 + 32*r5 + 64*r6 + 128*r7 + 256*r8 + 512*r9 + 1024*r10 + 2048*r11 + 4096*r12'
.meas tran code_sen param='s0 + 2*s1 + 4*s2 + 8*s3 + 16*s4 + 32*s5 + 64*s6 + 128*s7 + 256*s8 + 512*s9 + 1024*s10 + 2048*s11 + 4096*s12'

* digital time at the bin centre against the comparator edge, in LSB of T/8
.meas tran error_ref param='abs((code_ref + 0.5)*tclk/8 - (stop_ref - edge_ref))/(tclk/8)'
.meas tran error_sen param='abs((code_sen + 0.5)*tclk/8 - (stop_sen - edge_sen))/(tclk/8)'

* a conversion that never reaches done, or times out, reads 1000 LSB or more
.meas tran time_error_lsb param='max(error_ref, error_sen) + 1000*(1 - done_level) + 1000*err_level'
.meas tran conversion_ns param='(conversion_end - conversion_begin)/1n'
.meas tran t_ref param='code_ref'
.meas tran t_sen param='code_sen'
.meas tran stop_ref_ns param='(stop_ref - edge_ref)/1n'
.meas tran stop_sen_ns param='(stop_sen - edge_sen)/1n'
.meas tran crossing_ref_ns param='(crossing_ref - edge_ref)/1n'
.meas tran crossing_sen_ns param='(crossing_sen - edge_sen)/1n'
.meas tran error_ref_lsb param='error_ref'
.meas tran stop_to_capture_ref_ns param='(capture_ref - stop_ref)/1n'
.meas tran stop_to_capture_sen_ns param='(conversion_end - stop_sen)/1n'
.meas tran error_sen_lsb param='error_sen'
.meas tran stop_path_ref_ns param='(clocked_ref - stop_ref)/1n'
.meas tran stop_path_sen_ns param='(clocked_sen - stop_sen)/1n'

* release step: the ramp's intercept at each release, from a line through 5 and 25 ns after it
* both points sit at the same clock phase, so ripple at the clock rate drops out of the slope
* quit ends the run here, since batch mode would start the analysis again and the co-simulator can run only once
* XSPICE cuts trtol from 7 to 1 in any deck with A devices, which more than doubled the time points of this
* run; xtrtol puts back the analog default
.control
set xtrtol=7
alterparam temperature=$temp
reset
stop when v(done) > 0.9
run
shell sh $ROOT/benches/cpu_seconds.sh
set wr_singlescale
set wr_vecnames
wrdata lock_waves.txt v(clk) v(cmp) v(line_en) v(xdut.xtdc.line) v(xdut.xtdc.s_1) v(xdut.xtdc.s_2) v(xdut.xtdc.s_3) v(xdut.xtdc.s_4) v(xdut.xtdc.s_5) v(xdut.xtdc.s_6) v(xdut.xtdc.s_7) v(xdut.xtdc.s_8)
meas tran supply_level find v(vdd) at=10n
let half = supply_level/2
meas tran release_ref when v(dis)=$&half fall=1 td=20n
meas tran release_sen when v(dis)=$&half fall=2 td=20n
let early_ref = release_ref + 5n
let late_ref = release_ref + 25n
let early_sen = release_sen + 5n
let late_sen = release_sen + 25n
meas tran early_ref_v find v(xdut.ramp) at=$&early_ref
meas tran late_ref_v find v(xdut.ramp) at=$&late_ref
meas tran early_sen_v find v(xdut.ramp) at=$&early_sen
meas tran late_sen_v find v(xdut.ramp) at=$&late_sen
let step_ref = (early_ref_v - (late_ref_v - early_ref_v)/4)/1m
let step_sen = (early_sen_v - (late_sen_v - early_sen_v)/4)/1m
let step_difference = step_sen - step_ref
echo "release_step_ref_mv = $&step_ref"
echo "release_step_sen_mv = $&step_sen"
echo "release_step_difference_mv = $&step_difference"
quit
.endc
.end
