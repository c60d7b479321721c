PERIOD-CAP power during a conversion, control on transistors, each phase weighted by its length
.include ../ip/period_cap_analog.spice
.include ../build/gates/period_cap_ctrl.spice
.include trim.inc
.include lock_start.inc

* The loop capacitor starts near lock, an initial condition that the operating point holds, and the reset
* is released at 30 ns. benches/lock_post.py checks that the loop stays settled from the rise of line_en to
* the end of the run, the measured conversion included, and voids the run where it does not.
.param tready=20n
.ic v(xdut.xtdc.xbias_vctrl)={vctrl_start}
.include conversion.inc

* analog and control supplies, each through 1 ohm
vanalog analog_source 0 {vdd}
ranalog analog_source vdd_analog 1
vcontrol control_source 0 {vdd}
rcontrol control_source vdd_control 1

* shortened ramps
* Each ramp runs 17 cycles on transistors, then vth drops from 0.3 V to 20 mV, below the ramp, and the
* comparator, the stop tree and the control capture as they would at the real crossing. vth returns to
* 0.3 V once the ramp has been discharged. The times follow the control's fixed sequence (reference
* release on the ninth clock edge, four swap cycles) with a few cycles of margin for each capture; the
* control section checks every window against the edges it finds and prints no power if one is out of place.
.param first_ramp={tready + 2n + 9*tclk}
.param drop_ref={first_ramp + 17.25*tclk}
.param return_ref={first_ramp + 24.5*tclk}
.param drop_sen={first_ramp + 42.25*tclk}
.param return_sen={first_ramp + 48.25*tclk}
.param tpower={first_ramp + 73*tclk}
vthreshold vth_source 0 pwl(0 0.3 {drop_ref} 0.3 {drop_ref + 100p} 0.02 {return_ref} 0.02 {return_ref + 100p} 0.3
+ {drop_sen} 0.3 {drop_sen + 100p} 0.02 {return_sen} 0.02 {return_sen + 100p} 0.3)

xdut vdd_analog 0 ibias vth clk sen trim0 trim1 trim2 dis sel_ref sel_sen line_en cmp
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7 period_cap_analog

xcontrol vdd_control 0 clk rst_n start cmp tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7
+ dis sel_ref sel_sen line_en done err
+ t_ref0 t_ref1 t_ref2 t_ref3 t_ref4 t_ref5 t_ref6 t_ref7 t_ref8 t_ref9 t_ref10 t_ref11 t_ref12
+ t_sen0 t_sen1 t_sen2 t_sen3 t_sen4 t_sen5 t_sen6 t_sen7 t_sen8 t_sen9 t_sen10 t_sen11 t_sen12
+ ratio0 ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 ratio7 ratio8 ratio9 ratio10 ratio11 ratio12 ratio13
+ ratio14 ratio15 period_cap_ctrl

* An average current needs less precision than a timing edge, so this run relaxes reltol to
* keep the 2,400 logic transistors within the CI budget. With reltol alone the step collapsed at
* 631 ns, mid sensor ramp, on the 1 ohm analog supply; a 1 Tohm shunt from every node to ground
* (1 pA at 1 V against the 2 uA ramp) carries the run through.
.option reltol=1e-3 rshunt=1e12 klu

.save v(analog_source) v(line_en) v(done) v(dis) v(sel_sen) v(cmp) v(vth) v(xdut.ramp) i(vanalog) i(vcontrol)
+ v(clk) v(clk_source) i(vclock) v(xdut.xtdc.line) v(xdut.xtdc.s_1) v(xdut.xtdc.s_2) v(xdut.xtdc.s_3)
+ v(xdut.xtdc.s_4) v(xdut.xtdc.s_5) v(xdut.xtdc.s_6) v(xdut.xtdc.s_7) v(xdut.xtdc.s_8)
* a 50 ps maximum step, as in the whole bench, keeps the step from growing past the line's edges
.tran 100p {tpower} 0 50p

* parameters for the control section
.csparam period={tclk}
.csparam drop_ref_at={drop_ref}
.csparam return_ref_at={return_ref}
.csparam drop_sen_at={drop_sen}
.csparam return_sen_at={return_sen}
.csparam tpower_at={tpower}

* phases
* The conversion window runs from the first reset cycle to done, the divide included. Reset, isolate,
* swap and divide are measured whole. A ramp is measured in three parts: its first 8.25 cycles, then
* 8 cycles of steady ramp, then from the drop of vth to the capture. The steady power stands for the
* ramp from there to the real crossing, which the line through the two ends of the steady window
* gives at vth. At tt that line reaches vth 2.5 ns (reference) and 0.6 ns (sensor) after the whole
* bench's crossings. The idle power after done lies outside the window and is printed alone.
* quit ends the run here, since batch mode would start the analysis again
.control
alterparam temperature=$temp
reset
run
shell sh $ROOT/benches/cpu_seconds.sh
set wr_singlescale
set wr_vecnames
wrdata lock_waves.txt v(clk) v(cmp) v(line_en) v(xdut.xtdc.line) v(xdut.xtdc.s_1) v(xdut.xtdc.s_2) v(xdut.xtdc.s_3) v(xdut.xtdc.s_4) v(xdut.xtdc.s_5) v(xdut.xtdc.s_6) v(xdut.xtdc.s_7) v(xdut.xtdc.s_8)
meas tran supply_level find v(analog_source) at=10n
let half = supply_level/2
meas tran begin when v(line_en)=$&half rise=1
meas tran isolate when v(sel_sen)=$&half fall=1 td=20n
meas tran release_ref when v(dis)=$&half fall=1 td=20n
meas tran capture_ref when v(dis)=$&half rise=1 td=20n
meas tran release_sen when v(dis)=$&half fall=2 td=20n
meas tran capture_sen when v(line_en)=$&half fall=1
meas tran done_edge when v(done)=$&half rise=1

* window edges
let steady_ref = release_ref + 8.25*period
let steady_ref_end = steady_ref + 8*period
let steady_sen = release_sen + 8.25*period
let steady_sen_end = steady_sen + 8*period
let idle_end = done_edge + 8*period

* steady ramps and their crossings of vth
meas tran ramp_ref_early find v(xdut.ramp) at=$&steady_ref
meas tran ramp_ref_late find v(xdut.ramp) at=$&steady_ref_end
meas tran vth_ref find v(vth) at=$&steady_ref
meas tran ramp_sen_early find v(xdut.ramp) at=$&steady_sen
meas tran ramp_sen_late find v(xdut.ramp) at=$&steady_sen_end
meas tran vth_sen find v(vth) at=$&steady_sen
let crossing_ref = steady_ref + 8*period*(vth_ref - ramp_ref_early)/(ramp_ref_late - ramp_ref_early)
let crossing_sen = steady_sen + 8*period*(vth_sen - ramp_sen_early)/(ramp_sen_late - ramp_sen_early)

* average currents
meas tran analog_reset avg i(vanalog) from=$&begin to=$&isolate
meas tran control_reset avg i(vcontrol) from=$&begin to=$&isolate
meas tran analog_isolate avg i(vanalog) from=$&isolate to=$&release_ref
meas tran control_isolate avg i(vcontrol) from=$&isolate to=$&release_ref
meas tran analog_ref_start avg i(vanalog) from=$&release_ref to=$&steady_ref
meas tran control_ref_start avg i(vcontrol) from=$&release_ref to=$&steady_ref
meas tran analog_ref_steady avg i(vanalog) from=$&steady_ref to=$&steady_ref_end
meas tran control_ref_steady avg i(vcontrol) from=$&steady_ref to=$&steady_ref_end
meas tran analog_ref_end avg i(vanalog) from=$&drop_ref_at to=$&capture_ref
meas tran control_ref_end avg i(vcontrol) from=$&drop_ref_at to=$&capture_ref
meas tran analog_swap avg i(vanalog) from=$&capture_ref to=$&release_sen
meas tran control_swap avg i(vcontrol) from=$&capture_ref to=$&release_sen
meas tran analog_sen_start avg i(vanalog) from=$&release_sen to=$&steady_sen
meas tran control_sen_start avg i(vcontrol) from=$&release_sen to=$&steady_sen
meas tran analog_sen_steady avg i(vanalog) from=$&steady_sen to=$&steady_sen_end
meas tran control_sen_steady avg i(vcontrol) from=$&steady_sen to=$&steady_sen_end
meas tran analog_sen_end avg i(vanalog) from=$&drop_sen_at to=$&capture_sen
meas tran control_sen_end avg i(vcontrol) from=$&drop_sen_at to=$&capture_sen
meas tran analog_divide avg i(vanalog) from=$&capture_sen to=$&done_edge
meas tran control_divide avg i(vcontrol) from=$&capture_sen to=$&done_edge
meas tran analog_idle avg i(vanalog) from=$&done_edge to=$&idle_end
meas tran control_idle avg i(vcontrol) from=$&done_edge to=$&idle_end

* clock pin
* The clock source's power does not depend on the phase, so one average over the conversion stands for all.
let clock_power = -v(clk_source)*i(vclock)
meas tran clock_average avg clock_power from=$&begin to=$&done_edge

* lengths in the real conversion
let reset_length = isolate - begin
let isolate_length = release_ref - isolate
let ref_end_length = capture_ref - drop_ref_at
let ref_length = crossing_ref + ref_end_length - release_ref
let swap_length = release_sen - capture_ref
let sen_end_length = capture_sen - drop_sen_at
let sen_length = crossing_sen + sen_end_length - release_sen
let divide_length = done_edge - capture_sen
let window = reset_length + isolate_length + ref_length + swap_length + sen_length + divide_length

* energy of each phase as current times time, in C
let analog_ref = analog_ref_start*(steady_ref - release_ref) + analog_ref_steady*(crossing_ref - steady_ref) + analog_ref_end*ref_end_length
let control_ref = control_ref_start*(steady_ref - release_ref) + control_ref_steady*(crossing_ref - steady_ref) + control_ref_end*ref_end_length
let analog_sen = analog_sen_start*(steady_sen - release_sen) + analog_sen_steady*(crossing_sen - steady_sen) + analog_sen_end*sen_end_length
let control_sen = control_sen_start*(steady_sen - release_sen) + control_sen_steady*(crossing_sen - steady_sen) + control_sen_end*sen_end_length
let analog_charge = analog_reset*reset_length + analog_isolate*isolate_length + analog_ref + analog_swap*swap_length + analog_sen + analog_divide*divide_length
let control_charge = control_reset*reset_length + control_isolate*isolate_length + control_ref + control_swap*swap_length + control_sen + control_divide*divide_length

* each window must lie inside its phase, and each capture must follow its drop of vth
let order_ref = (steady_ref_end lt drop_ref_at) and (drop_ref_at lt capture_ref) and (capture_ref lt return_ref_at)
let order_sen = (return_ref_at lt steady_sen) and (steady_sen_end lt drop_sen_at) and (drop_sen_at lt capture_sen)
let order_done = (capture_sen lt return_sen_at) and (return_sen_at lt done_edge) and (idle_end lt tpower_at)
let order_crossings = (crossing_ref gt steady_ref_end) and (crossing_sen gt steady_sen_end)
if order_ref and order_sen and order_done and order_crossings
  let analog_power = -analog_charge*supply_level/window/1u
  let control_power = -control_charge*supply_level/window/1u
  let clock_uw = clock_average/1u
  let total_power = analog_power + control_power + clock_uw
  let window_ns = window/1n
  echo "analog_uw = $&analog_power"
  echo "control_uw = $&control_power"
  echo "clock_uw = $&clock_uw"
  echo "power_uw = $&total_power"
  echo "window_ns = $&window_ns"
else
  echo "power bench: a phase window lies outside its phase, no power is printed"
end

* each phase alone
let scale = -supply_level/1u
let reset_uw = (analog_reset + control_reset)*scale
let isolate_uw = (analog_isolate + control_isolate)*scale
let ref_ramp_uw = (analog_ref_steady + control_ref_steady)*scale
let swap_uw = (analog_swap + control_swap)*scale
let sen_ramp_uw = (analog_sen_steady + control_sen_steady)*scale
let divide_uw = (analog_divide + control_divide)*scale
let idle_uw = (analog_idle + control_idle)*scale
let reset_ns = reset_length/1n
let isolate_ns = isolate_length/1n
let ref_ramp_ns = ref_length/1n
let swap_ns = swap_length/1n
let sen_ramp_ns = sen_length/1n
let divide_ns = divide_length/1n
echo "reset_uw = $&reset_uw"
echo "isolate_uw = $&isolate_uw"
echo "ref_ramp_uw = $&ref_ramp_uw"
echo "swap_uw = $&swap_uw"
echo "sen_ramp_uw = $&sen_ramp_uw"
echo "divide_uw = $&divide_uw"
echo "idle_uw = $&idle_uw"
echo "reset_ns = $&reset_ns"
echo "isolate_ns = $&isolate_ns"
echo "ref_ramp_ns = $&ref_ramp_ns"
echo "swap_ns = $&swap_ns"
echo "sen_ramp_ns = $&sen_ramp_ns"
echo "divide_ns = $&divide_ns"
quit
.endc
.end
