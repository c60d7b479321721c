* ramp path at 1.0, 3.0 and 4.0 pF and the reference: the model's crossing times, slopes and comparator delays

.include ramp_path.inc
.param t_end={t_sensor+180*period}

vsupply supply 0 {vdd}
xpath1 supply ramp_path csense=1p
xpath3 supply ramp_path csense=3p
xpath4 supply ramp_path csense=4p

.save v(xpath1.ramp) v(xpath1.vth) v(xpath1.cmp) v(xpath3.ramp) v(xpath3.vth) v(xpath3.cmp) v(xpath4.ramp) v(xpath4.vth) v(xpath4.cmp)
.tran 100p {t_end} 0 100p

* the sensor values leave out 2.0 pF, where the agreement bench compares the model with the whole circuit
* slopes from the ramp's passage 10 mV either side of the 0.3 V threshold

* reference, on the 3.0 pF path
.meas tran threshold_reference when v(xpath3.ramp)=v(xpath3.vth) rise=1 td={t_reference}
.meas tran cmp_reference when v(xpath3.cmp)={vdd/2} rise=1 td={t_reference}
.meas tran below_reference when v(xpath3.ramp)=0.29 rise=1 td={t_reference}
.meas tran above_reference when v(xpath3.ramp)=0.31 rise=1 td={t_reference}
.meas tran reference_threshold_ns param='(threshold_reference-t_reference)*1e9'
.meas tran reference_cmp_ns param='(cmp_reference-t_reference)*1e9'
.meas tran reference_slope_v_us param='0.02/(above_reference-below_reference)*1e-6'

* sensors
.meas tran threshold_1 when v(xpath1.ramp)=v(xpath1.vth) rise=1 td={t_sensor}
.meas tran cmp_1 when v(xpath1.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran below_1 when v(xpath1.ramp)=0.29 rise=1 td={t_sensor}
.meas tran above_1 when v(xpath1.ramp)=0.31 rise=1 td={t_sensor}
.meas tran sensor_1p_threshold_ns param='(threshold_1-t_sensor)*1e9'
.meas tran sensor_1p_cmp_ns param='(cmp_1-t_sensor)*1e9'
.meas tran sensor_1p_slope_v_us param='0.02/(above_1-below_1)*1e-6'

.meas tran threshold_3 when v(xpath3.ramp)=v(xpath3.vth) rise=1 td={t_sensor}
.meas tran cmp_3 when v(xpath3.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran below_3 when v(xpath3.ramp)=0.29 rise=1 td={t_sensor}
.meas tran above_3 when v(xpath3.ramp)=0.31 rise=1 td={t_sensor}
.meas tran sensor_3p_threshold_ns param='(threshold_3-t_sensor)*1e9'
.meas tran sensor_3p_cmp_ns param='(cmp_3-t_sensor)*1e9'
.meas tran sensor_3p_slope_v_us param='0.02/(above_3-below_3)*1e-6'

.meas tran threshold_4 when v(xpath4.ramp)=v(xpath4.vth) rise=1 td={t_sensor}
.meas tran cmp_4 when v(xpath4.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran below_4 when v(xpath4.ramp)=0.29 rise=1 td={t_sensor}
.meas tran above_4 when v(xpath4.ramp)=0.31 rise=1 td={t_sensor}
.meas tran sensor_4p_threshold_ns param='(threshold_4-t_sensor)*1e9'
.meas tran sensor_4p_cmp_ns param='(cmp_4-t_sensor)*1e9'
.meas tran sensor_4p_slope_v_us param='0.02/(above_4-below_4)*1e-6'
.end
