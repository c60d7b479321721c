delay-locked line start-up from the fast end of the loop's range

* power-up over 20 ns with the loop capacitor discharged; the clock starts once the bias has settled
vsupply supply 0 pwl(0 0 20n {vdd})
rsupply supply vdd 1
iib ib 0 2u
rib ib 0 20meg
cib ib 0 1p
.ic v(xdut.xbias_vctrl)=0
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
