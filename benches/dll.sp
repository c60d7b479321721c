delay-locked line start-up from both ends of the loop's range

* every node starts at 0 V but the loop capacitors, and the clock starts once the bias has settled
vclk clksrc 0 pulse(0 {vdd} 40n 100p 100p 1.9n 4n)
rclk clksrc clk 50
ven line_en 0 0
vstop stop 0 0
.include trim.inc
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* power-up over 20 ns with the loop capacitor discharged, the fast end of the range
vsupply_fast supply_fast 0 pwl(0 0 20n {vdd})
rsupply_fast supply_fast vdd_fast 1
iib_fast ib_fast 0 2u
rib_fast ib_fast 0 20meg
cib_fast ib_fast 0 1p
xfast vdd_fast 0 clk line_en stop ib_fast trim0 trim1 trim2 f0 f1 f2 f3 f4 f5 f6 f7 tdc_core
.ic v(xfast.xbias_vctrl)=0

* the loop capacitor charged to the supply, the slow end; its own supply is up from the start, since a
* ramp would discharge the capacitor through the pump's drain junctions. The run starts from an operating
* point, not uic: the .ic then holds the node while the operating point is solved, so it reaches the
* capacitor's inner plate node, which an .ic under uic leaves at 0 V
vsupply_slow supply_slow 0 {vdd}
rsupply_slow supply_slow vdd_slow 1
iib_slow ib_slow 0 2u
rib_slow ib_slow 0 20meg
cib_slow ib_slow 0 1p
xslow vdd_slow 0 clk line_en stop ib_slow trim0 trim1 trim2 s0 s1 s2 s3 s4 s5 s6 s7 tdc_core
.ic v(xslow.xbias_vctrl)={vdd}

* reltol 1e-3 keeps the 250 cycles of two lines within CI time; it was not compared against 1e-4 here.
* rshunt lets gmin stepping find the operating point at ss, -40 C, where it failed without
.option reltol=1e-3 rshunt=1e12
.save v(clk) v(xfast.line) v(xfast.s_1) v(xfast.s_2) v(xfast.s_3) v(xfast.s_4) v(xfast.s_5) v(xfast.s_6) v(xfast.s_7) v(xfast.s_8) v(xfast.xbias_vctrl) v(xslow.line) v(xslow.s_1) v(xslow.s_2) v(xslow.s_3) v(xslow.s_4) v(xslow.s_5) v(xslow.s_6) v(xslow.s_7) v(xslow.s_8) v(xslow.xbias_vctrl)
.tran 50p 1000n 0 50p

* lock_cycles, dither and phase error come from benches/dll_post.py
.control
run
set wr_singlescale
set wr_vecnames
wrdata dll_waves.txt v(clk) v(xfast.line) v(xfast.s_1) v(xfast.s_2) v(xfast.s_3) v(xfast.s_4) v(xfast.s_5) v(xfast.s_6) v(xfast.s_7) v(xfast.s_8) v(xfast.xbias_vctrl) v(xslow.line) v(xslow.s_1) v(xslow.s_2) v(xslow.s_3) v(xslow.s_4) v(xslow.s_5) v(xslow.s_6) v(xslow.s_7) v(xslow.s_8) v(xslow.xbias_vctrl)
quit
.endc
.end
