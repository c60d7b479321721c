* supply: reference then 3.0 pF at 1.08 V and at 1.32 V, with the 2.0 and 4.0 pF ramps for the span

.include ramp_path.inc

vsupply supply 0 {vdd}
xpath2 supply ramp_path csense=2p
xpath3 supply ramp_path csense=3p
xpath4 supply ramp_path csense=4p

.save v(xpath2.cmp) v(xpath3.ramp) v(xpath3.vth) v(xpath3.cmp) v(xpath4.cmp)

* the control block sets the supply itself, so the corner gives only process and temperature
* times below follow the .param lines: t_reference 36 ns, t_sensor 428 ns, 4.0 pF done by 1116 ns
* ratio_shift_pct = 100 * |ratio(1.32 V) - ratio(1.08 V)| / span
* ratio = t_sensor(3.0 pF) / t_reference, span = mean over both supplies of (t_sensor(4.0 pF) - t_sensor(2.0 pF)) / t_reference
* each t from the clock edge that releases dis to the comparator edge
.control
alterparam vdd=1.08
reset
tran 100p 1140n 0 100p
meas tran cmp_reference when v(xpath3.cmp)=0.54 rise=1 td=36n
meas tran threshold_reference when v(xpath3.ramp)=v(xpath3.vth) rise=1 td=36n
meas tran cmp_2 when v(xpath2.cmp)=0.54 rise=1 td=428n
meas tran cmp_3 when v(xpath3.cmp)=0.54 rise=1 td=428n
meas tran cmp_4 when v(xpath4.cmp)=0.54 rise=1 td=428n
meas tran threshold_3 when v(xpath3.ramp)=v(xpath3.vth) rise=1 td=428n
meas tran out_5ns_reference find v(xpath3.ramp) at=41n
meas tran out_25ns_reference find v(xpath3.ramp) at=61n
meas tran out_5ns_sensor find v(xpath3.ramp) at=433n
meas tran out_25ns_sensor find v(xpath3.ramp) at=453n
let reference_low_ns = (cmp_reference - 36n) * 1e9
let sensor_low_ns = (cmp_3 - 428n) * 1e9
let ratio_low = sensor_low_ns / reference_low_ns
let span_low = (cmp_4 - cmp_2) * 1e9 / reference_low_ns
let threshold_ratio_low = (threshold_3 - 428n) / (threshold_reference - 36n)
let delay_reference_low_ns = (cmp_reference - threshold_reference) * 1e9
let delay_sensor_low_ns = (cmp_3 - threshold_3) * 1e9
let out_5ns_reference_low_mv = out_5ns_reference * 1e3
let out_5ns_sensor_low_mv = out_5ns_sensor * 1e3
let step_reference_low_mv = (out_5ns_reference - (out_25ns_reference - out_5ns_reference) / 4) * 1e3
let step_sensor_low_mv = (out_5ns_sensor - (out_25ns_sensor - out_5ns_sensor) / 4) * 1e3
print reference_low_ns sensor_low_ns ratio_low span_low
print delay_reference_low_ns delay_sensor_low_ns
print out_5ns_reference_low_mv out_5ns_sensor_low_mv step_reference_low_mv step_sensor_low_mv

* the next run starts a new plot, so the values at 1.08 V are carried over as variables
set ratio_low = "$&ratio_low"
set span_low = "$&span_low"
set threshold_ratio_low = "$&threshold_ratio_low"
set delay_reference_low_ns = "$&delay_reference_low_ns"
set delay_sensor_low_ns = "$&delay_sensor_low_ns"
set out_5ns_reference_low_mv = "$&out_5ns_reference_low_mv"
set out_5ns_sensor_low_mv = "$&out_5ns_sensor_low_mv"
set step_reference_low_mv = "$&step_reference_low_mv"
set step_sensor_low_mv = "$&step_sensor_low_mv"

alterparam vdd=1.32
reset
tran 100p 1140n 0 100p
meas tran cmp_reference when v(xpath3.cmp)=0.66 rise=1 td=36n
meas tran threshold_reference when v(xpath3.ramp)=v(xpath3.vth) rise=1 td=36n
meas tran cmp_2 when v(xpath2.cmp)=0.66 rise=1 td=428n
meas tran cmp_3 when v(xpath3.cmp)=0.66 rise=1 td=428n
meas tran cmp_4 when v(xpath4.cmp)=0.66 rise=1 td=428n
meas tran threshold_3 when v(xpath3.ramp)=v(xpath3.vth) rise=1 td=428n
meas tran out_5ns_reference find v(xpath3.ramp) at=41n
meas tran out_25ns_reference find v(xpath3.ramp) at=61n
meas tran out_5ns_sensor find v(xpath3.ramp) at=433n
meas tran out_25ns_sensor find v(xpath3.ramp) at=453n
let reference_high_ns = (cmp_reference - 36n) * 1e9
let sensor_high_ns = (cmp_3 - 428n) * 1e9
let ratio_high = sensor_high_ns / reference_high_ns
let span_high = (cmp_4 - cmp_2) * 1e9 / reference_high_ns
let threshold_ratio_high = (threshold_3 - 428n) / (threshold_reference - 36n)
let delay_reference_high_ns = (cmp_reference - threshold_reference) * 1e9
let delay_sensor_high_ns = (cmp_3 - threshold_3) * 1e9
let out_5ns_reference_high_mv = out_5ns_reference * 1e3
let out_5ns_sensor_high_mv = out_5ns_sensor * 1e3
let step_reference_high_mv = (out_5ns_reference - (out_25ns_reference - out_5ns_reference) / 4) * 1e3
let step_sensor_high_mv = (out_5ns_sensor - (out_25ns_sensor - out_5ns_sensor) / 4) * 1e3
print reference_high_ns sensor_high_ns ratio_high span_high
print delay_reference_high_ns delay_sensor_high_ns
print out_5ns_reference_high_mv out_5ns_sensor_high_mv step_reference_high_mv step_sensor_high_mv

let ratio_low = $ratio_low
let span_low = $span_low
let threshold_ratio_low = $threshold_ratio_low
let delay_reference_low_ns = $delay_reference_low_ns
let delay_sensor_low_ns = $delay_sensor_low_ns
let out_5ns_reference_low_mv = $out_5ns_reference_low_mv
let out_5ns_sensor_low_mv = $out_5ns_sensor_low_mv
let step_reference_low_mv = $step_reference_low_mv
let step_sensor_low_mv = $step_sensor_low_mv

* shifts from 1.08 to 1.32 V
let span = (span_low + span_high) / 2
let ratio_shift_signed_pct = 100 * (ratio_high - ratio_low) / span
let ratio_shift_pct = abs(ratio_shift_signed_pct)
let threshold_ratio_shift_pct = 100 * (threshold_ratio_high - threshold_ratio_low) / span
let delay_shift_reference_ns = delay_reference_high_ns - delay_reference_low_ns
let delay_shift_sensor_ns = delay_sensor_high_ns - delay_sensor_low_ns
let out_5ns_shift_reference_mv = out_5ns_reference_high_mv - out_5ns_reference_low_mv
let out_5ns_shift_sensor_mv = out_5ns_sensor_high_mv - out_5ns_sensor_low_mv
let step_shift_reference_mv = step_reference_high_mv - step_reference_low_mv
let step_shift_sensor_mv = step_sensor_high_mv - step_sensor_low_mv
print span ratio_shift_signed_pct ratio_shift_pct threshold_ratio_shift_pct
print delay_shift_reference_ns delay_shift_sensor_ns
print out_5ns_shift_reference_mv out_5ns_shift_sensor_mv step_shift_reference_mv step_shift_sensor_mv
.endc
