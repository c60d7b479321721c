fine tdc, stop phase swept 40 ps a period over one clock period, from a checked lock

.include trim.inc
.include lock_start.inc
* 20 ps read the bins of 10 ps within one phase step at every corner and in two mismatch samples, and took
* about 60% of the CPU time (doc/design_notes.rst, "Integration step")
.param tmax=20p
.param tsweep=61n
.param stops=110
.param phase_step=40p

* supply, bias and controls
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib ib 0 2u
rib ib 0 20meg
cib ib 0 1p
ven line_en 0 {vdd}
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* clock and stop
* The stop period is 40 ps longer than the clock's, so its phase steps 40 ps a period; 110 stops cover one
* period and 360 ps, for a line that still creeps during the sweep. The first stop lies just before a clock
* edge, 15 cycles after the start. One stop a period keeps both ends of every bin within a few periods of
* each other, so the loop's slow swing stays out of the bin widths.
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} {tsweep - 0.2n} 100p 100p 1.9n {4n + phase_step})
rstop stopsrc stop 50

xdut vdd 0 clk line_en stop ib trim0 trim1 trim2 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7 tdc_core

* capture register inputs
xload0 load0 tap_q0 vdd 0 sg13g2_buf_1
xload1 load1 tap_q1 vdd 0 sg13g2_buf_1
xload2 load2 tap_q2 vdd 0 sg13g2_buf_1
xload3 load3 tap_q3 vdd 0 sg13g2_buf_1
xload4 load4 tap_q4 vdd 0 sg13g2_buf_1
xload5 load5 tap_q5 vdd 0 sg13g2_buf_1
xload6 load6 tap_q6 vdd 0 sg13g2_buf_1
xload7 load7 tap_q7 vdd 0 sg13g2_buf_1

* loop capacitor started near lock
* The run starts from an operating point, during which the .ic holds the capacitor's net and so its inner
* plate node; rshunt lets gmin stepping find that point with the loop in place.
.param vctrl_shift=0
.ic v(xdut.xbias_vctrl)={vctrl_start + vctrl_shift}

* reltol 1e-3 keeps the runs within CI time; the sweep reads each bin only to its 40 ps phase step
* KLU gave the same bins as Sparse 1.3 at tt in 8% less time (scratch runs)
.option reltol=1e-3 rshunt=1e12 klu
* only the nets that the control section and the post read are kept
.save v(vdd) v(clk) v(stop) v(tap_q0) v(tap_q1) v(tap_q2) v(tap_q3) v(tap_q4) v(tap_q5) v(tap_q6) v(tap_q7)
+ v(xdut.line) v(xdut.s_1) v(xdut.s_2) v(xdut.s_3) v(xdut.s_4) v(xdut.s_5) v(xdut.s_6) v(xdut.s_7) v(xdut.s_8)
+ v(xdut.ck_1) v(xdut.ck_2) v(xdut.ck_3)
.tran 10p {tsweep + stops*(4n + phase_step) + 1n} 0 {tmax}

* lsb_ps, dnl_lsb, the lock check and the stage delays come from benches/tdc_post.py. The interior bins are
* the seven from the rising clock edge's arrival at tap 1 to its arrival at tap 8; the bin from tap 8 round
* to tap 1 holds the period edge and is left out.
.control
alterparam temperature=$temp
reset

* start correction
* A mismatch sample can lock 30 mV from the corner's value, and the fine pump then takes over 100 cycles to
* get there. The run pauses at 57 ns and reads eight stages over cycles 11 to 13; where they are more than
* 250 ps from the lock point (one period less 60 ps), the capacitor is started again, moved by the error over
* the line's slope at tt (10 ps/mV), and the run starts afresh. Nearer starts are left alone and the run goes
* on: the first cycles' kick lands the capacitor at much the same place from a start 20 mV either side
* (ff, -40 C).
stop when time > 57n
run
meas tran supply_level find v(vdd) at=1n
let half = supply_level/2
meas tran line_11 trig v(xdut.line) val=$&half rise=11 targ v(xdut.s_8) val=$&half rise=11
meas tran line_12 trig v(xdut.line) val=$&half rise=12 targ v(xdut.s_8) val=$&half rise=12
meas tran line_13 trig v(xdut.line) val=$&half rise=13 targ v(xdut.s_8) val=$&half rise=13
let start_error = (line_11 + line_12 + line_13)/3 - (4n - 60p)
let start_shift = -start_error/10p*1m
let start_error_ps = start_error/1p
echo "start_error_ps = $&start_error_ps"
delete all
if abs(start_error) > 250p
  alterparam vctrl_shift=$&start_shift
  reset
  run
else
  resume
end
shell sh $ROOT/benches/cpu_seconds.sh

* stop tree skew at the three branch nets, five stops into the sweep
* a restarted run has a plot of its own, so the level is read again
meas tran supply_level find v(vdd) at=1n
let half = supply_level/2
meas tran stop_at_1 when v(xdut.ck_1)=$&half rise=5
meas tran stop_at_2 when v(xdut.ck_2)=$&half rise=5
meas tran stop_at_3 when v(xdut.ck_3)=$&half rise=5
let stop_skew = abs(stop_at_1 - stop_at_2)/1p
let skew_13 = abs(stop_at_1 - stop_at_3)/1p
let skew_23 = abs(stop_at_2 - stop_at_3)/1p
if skew_13 > stop_skew
  let stop_skew = skew_13
end
if skew_23 > stop_skew
  let stop_skew = skew_23
end
echo "stop_skew_ps = $&stop_skew"
set wr_singlescale
set wr_vecnames
wrdata tdc_taps.txt v(clk) v(stop) v(tap_q0) v(tap_q1) v(tap_q2) v(tap_q3) v(tap_q4) v(tap_q5) v(tap_q6) v(tap_q7) v(xdut.line) v(xdut.s_1) v(xdut.s_2) v(xdut.s_3) v(xdut.s_4) v(xdut.s_5) v(xdut.s_6) v(xdut.s_7) v(xdut.s_8)
quit
.endc
.end
