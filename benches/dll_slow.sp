delay-locked line start-up from the slow end of the loop's range

* The loop capacitor starts charged to the supply, and the supply is up from the start, since a ramp would
* discharge the capacitor through the pump's drain junctions. The run starts from an operating point, not
* uic: the .ic then holds the node while the operating point is solved, so it reaches the capacitor's inner
* plate node, which an .ic under uic leaves at 0 V.
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib ib 0 2u
rib ib 0 20meg
cib ib 0 1p
.ic v(xdut.xbias_vctrl)={vdd}
.include dll_common.inc

* lock_cycles, dither and phase error come from benches/dll_post.py
.control
run
shell sh $ROOT/benches/cpu_seconds.sh
set wr_singlescale
set wr_vecnames
wrdata dll_waves.txt v(clk) v(xdut.line) v(xdut.s_1) v(xdut.s_2) v(xdut.s_3) v(xdut.s_4) v(xdut.s_5) v(xdut.s_6) v(xdut.s_7) v(xdut.s_8) v(xdut.xbias_vctrl)
quit
.endc
.end
