tspc_ff hold with clk high for 40 ns while d toggles at 250 MHz

vsupply supply 0 {vdd}
rsupply supply vdd 1

* d at 250 MHz with fast edges, the worst case for coupling into the dynamic nodes
vd dsrc 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
rd dsrc d 50

* clk captures d high at 9.5 ns and d low at 59.5 ns, high for 40 ns each time
vclk clksrc 0 pwl(0 0 9.5n 0 9.6n {vdd} 49.5n {vdd} 49.6n 0 59.5n 0 59.6n {vdd} 99.5n {vdd} 99.6n 0)
rclk clksrc clk 50

.include ../ip/tspc_ff.spice
xdut vdd 0 d clk q tspc_ff
xload qload q vdd 0 sg13g2_buf_1

.tran 10p 102n

* held levels
.meas tran q_high_min min v(q) from=11n to=49.4n
.meas tran q_low_max max v(q) from=61n to=99.4n
.meas tran y_high_min min v(xdut.y) from=11n to=49.4n
.meas tran y_low_max max v(xdut.y) from=61n to=99.4n
.meas tran q_margin_v param='min(q_high_min-vdd/2, vdd/2-q_low_max)'
.meas tran y_droop_v param='max(vdd-y_high_min, y_low_max)'
.end
