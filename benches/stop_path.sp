* stop path of tdc_core: stop pin to the flip-flops' clocks, against the clock pin to the line input

.include trim.inc
.include lock_start.inc

vsupply supply 0 {vdd}
rsupply supply vdd 1
iib ib 0 2u
rib ib 0 20meg
cib ib 0 1p
ven line_en 0 {vdd}
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* clock and one stop, 1.3 ns after the eighth rising clock edge
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clksrc clk 50
vstop stopsrc 0 pulse(0 {vdd} 30.3n 100p 100p 20n 60n)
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

.ic v(xdut.xbias_vctrl)={vctrl_start}
.option reltol=1e-3 rshunt=1e12 klu
.save v(clk) v(stop) v(xdut.line) v(xdut.ck_1) v(xdut.ck_2) v(xdut.ck_3)
.tran 10p 36n 0 20p

* the clock edge before the stop and its arrival at the line input
.meas tran clock_edge when v(clk)={vdd/2} rise=8
.meas tran line_edge when v(xdut.line)={vdd/2} rise=8
.meas tran stop_edge when v(stop)={vdd/2} rise=1
.meas tran clock_1 when v(xdut.ck_1)={vdd/2} rise=1 td=30n
.meas tran clock_2 when v(xdut.ck_2)={vdd/2} rise=1 td=30n
.meas tran clock_3 when v(xdut.ck_3)={vdd/2} rise=1 td=30n
.meas tran stop_tree_ns param='((clock_1+clock_2+clock_3)/3-stop_edge)*1e9'
.meas tran clock_line_ns param='(line_edge-clock_edge)*1e9'
.meas tran stop_path_ns param='stop_tree_ns-clock_line_ns'
.control
alterparam temperature=$temp
reset
run
quit
.endc
.end
