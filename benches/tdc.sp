fine tdc, stop phase swept 40 ps a period over 120 clock periods

.include trim.inc
.param tmax=10p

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
* the stop period is 40 ps longer than the clock, so its phase steps 40 ps a period from just before a clock edge;
* the sweep starts after 85 cycles, which the loop is given to lock from the fast end of its range
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} 340.8n 100p 100p 1.9n 4.04n)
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

* power-up with the loop capacitor discharged
.ic v(xdut.xbias_vctrl)=0

* reltol 1e-3 keeps the 200 cycles within CI time; the sweep reads each bin only to its 40 ps phase step
.option reltol=1e-3
.tran 10p 828n 0 {tmax} uic

* stop tree skew at the three branch nets, one edge after the line has settled
.meas tran stop_at_1 when v(xdut.ck_1)={vdd/2} rise=10
.meas tran stop_at_2 when v(xdut.ck_2)={vdd/2} rise=10
.meas tran stop_at_3 when v(xdut.ck_3)={vdd/2} rise=10
.meas tran stop_skew_ps param='1e12*(max(max(stop_at_1,stop_at_2),stop_at_3)-min(min(stop_at_1,stop_at_2),stop_at_3))'

* lsb_ps and dnl_lsb come from benches/tdc_post.py. The interior bins are the seven from the rising clock
* edge's arrival at tap 1 to its arrival at tap 8; the bin from tap 8 round to tap 1 holds the period edge,
* shows up as a piece at each end of the sweep, and is left out.
.control
run
set wr_singlescale
set wr_vecnames
wrdata tdc_taps.txt v(clk) v(stop) v(tap_q0) v(tap_q1) v(tap_q2) v(tap_q3) v(tap_q4) v(tap_q5) v(tap_q6) v(tap_q7)
quit
.endc
.end
