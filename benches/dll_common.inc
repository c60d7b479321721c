* line, clock and controls of the start-up decks; each deck adds its supply, bias and loop start

vclk clksrc 0 pulse(0 {vdd} 40n 100p 100p 1.9n 4n)
rclk clksrc clk 50
ven line_en 0 0
vstop stop 0 0
.include trim.inc
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

xdut vdd 0 clk line_en stop ib trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 tdc_core

* reltol 1e-3 keeps 250 cycles within CI time; it was not compared against 1e-4 here
* rshunt lets gmin stepping find the operating point at ss, -40 C, where it failed without
.option reltol=1e-3 rshunt=1e12 klu
.save v(clk) v(xdut.line) v(xdut.s_1) v(xdut.s_2) v(xdut.s_3) v(xdut.s_4) v(xdut.s_5) v(xdut.s_6) v(xdut.s_7) v(xdut.s_8) v(xdut.xbias_vctrl)
.tran 50p 1000n 0 50p
