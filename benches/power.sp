PERIOD-CAP power during a conversion, control on transistors
.include ../ip/period_cap_analog.spice
.include ../build/gates/period_cap_ctrl.spice
.include trim.inc
.include conversion.inc

* analog and control supplies, each through 1 ohm
vanalog analog_source 0 {vdd}
ranalog analog_source vdd_analog 1
vcontrol control_source 0 {vdd}
rcontrol control_source vdd_control 1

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
.option reltol=1e-3 rshunt=1e12

.save v(analog_source) v(line_en) v(done) v(cmp) i(vanalog) i(vcontrol)
.tran 100p {tstop}

* window from the first reset cycle to done, the divide included
* quit ends the run here, since batch mode would start the analysis again
.control
run
meas tran supply_level find v(analog_source) at=10n
let half = supply_level/2
meas tran window_begin when v(line_en)=$&half rise=1
meas tran window_end when v(done)=$&half rise=1
meas tran analog_current avg i(vanalog) from=$&window_begin to=$&window_end
meas tran control_current avg i(vcontrol) from=$&window_begin to=$&window_end
let analog_power = -analog_current*supply_level/1u
let control_power = -control_current*supply_level/1u
let total_power = analog_power + control_power
let window = (window_end - window_begin)/1n
echo "analog_uw = $&analog_power"
echo "control_uw = $&control_power"
echo "power_uw = $&total_power"
echo "window_ns = $&window"
quit
.endc
.end
