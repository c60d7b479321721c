* charge source: output current noise at the middle of the ramp

vsupply supply 0 {vdd}
rsupply supply vdd 1
iib ibias 0 2u
rib ibias 0 20meg
cib ibias 0 1p

xsource vdd 0 ibias out ib_cmp ib_dly charge_source

* bias outputs into pmos diodes, as the comparator and delay bias take them
xcomparator_bias ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xdelay_bias ib_dly ib_dly vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* out held at 0.15 V through a noiseless 1 kohm, far below the mirror's output resistance, so the
* voltage noise on out is the output current noise times 1 kohm
vhold hold 0 0.15 ac 1
rhold out hold 1k noisy=0

.control
op
let current = (v(out) - v(hold))/1k
let current_ua = current/1u
echo "output_current_ua = $&current_ua"
noise v(out) vhold dec 20 1k 1g
setplot noise1
let current_psd = (onoise_spectrum/1k)^2
let white = sqrt(current_psd[80])/1f
echo "current_noise_1meg_fa = $&white"
set wr_singlescale
set wr_vecnames
wrdata mirror_noise.txt current_psd
quit
.endc
.end
