* ramp path at 2.0, 3.0 and 4.0 pF: crossing times and INL at 3.0 pF

.include ramp_path.inc
.param t_end={t_sensor+180*period}

vsupply supply 0 {vdd}
xpath2 supply ramp_path csense=2p
xpath3 supply ramp_path csense=3p
xpath4 supply ramp_path csense=4p

.save v(xpath2.ramp) v(xpath2.vth) v(xpath2.cmp) v(xpath3.ramp) v(xpath3.vth) v(xpath3.cmp)
+ v(xpath4.ramp) v(xpath4.vth) v(xpath4.cmp)
.tran 100p {t_end} 0 100p

* crossing times from the clock edge that releases dis
.meas tran cmp_reference when v(xpath3.cmp)={vdd/2} rise=1 td={t_reference}
.meas tran threshold_reference when v(xpath3.ramp)=v(xpath3.vth) rise=1 td={t_reference}
.meas tran reference_cmp_ns param='(cmp_reference-t_reference)*1e9'
.meas tran reference_threshold_ns param='(threshold_reference-t_reference)*1e9'
.meas tran cmp_2 when v(xpath2.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran cmp_3 when v(xpath3.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran cmp_4 when v(xpath4.cmp)={vdd/2} rise=1 td={t_sensor}
.meas tran threshold_2 when v(xpath2.ramp)=v(xpath2.vth) rise=1 td={t_sensor}
.meas tran threshold_3 when v(xpath3.ramp)=v(xpath3.vth) rise=1 td={t_sensor}
.meas tran threshold_4 when v(xpath4.ramp)=v(xpath4.vth) rise=1 td={t_sensor}
.meas tran sensor_2p_cmp_ns param='(cmp_2-t_sensor)*1e9'
.meas tran sensor_3p_cmp_ns param='(cmp_3-t_sensor)*1e9'
.meas tran sensor_4p_cmp_ns param='(cmp_4-t_sensor)*1e9'
.meas tran sensor_2p_threshold_ns param='(threshold_2-t_sensor)*1e9'
.meas tran sensor_3p_threshold_ns param='(threshold_3-t_sensor)*1e9'
.meas tran sensor_4p_threshold_ns param='(threshold_4-t_sensor)*1e9'

* inl at 3.0 pF against the line through 2.0 and 4.0 pF, in % of the 2 to 4 pF time span
.meas tran inl_signed_pct param='100*(cmp_3-(cmp_2+cmp_4)/2)/(cmp_4-cmp_2)'
.meas tran inl_pct param='abs(inl_signed_pct)'
.meas tran inl_threshold_pct param='100*(threshold_3-(threshold_2+threshold_4)/2)/(threshold_4-threshold_2)'
.meas tran span_ns param='(cmp_4-cmp_2)*1e9'
