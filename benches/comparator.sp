* comparator alone: delay on a 0.67 V/us ramp, tail headroom, recovery from 0.3 V overdrive

.param slope=0.67e6
.param tstart=20n
.param tcross={tstart+0.3/slope}

* supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
iib ib 0 2u
rib ib 0 20meg
cib ib 0 1p

* threshold
vthreshold threshold 0 0.3
rthreshold threshold vth 2k
xwire_vth vth 0 cparasitic c=10f

* input: ramp to 10 mV above vth, then 0.3 V overdrive above and below vth, each left with 10 mV
vinput drive 0 pwl(0 0 {tstart} 0 {tstart+0.31/slope} 0.31 520n 0.31 521n 0.6 600n 0.6 600.1n 0.29
+ 650n 0.29 651n 0 750n 0 750.1n 0.31 800n 0.31)
rinput drive ramp 100
xwire_ramp ramp 0 cparasitic c=20f

xdut vdd 0 ramp vth cmp ib comparator

* load of the cmp net
* the control input is a kit buffer, the stop tree root and nine tspc clock pins are taken as 40 ff
xcontrol control_in cmp vdd 0 sg13g2_buf_1
xwire_cmp cmp 0 cparasitic c=25f
xstop_load cmp 0 cparasitic c=40f

.save v(ramp) v(vth) v(cmp) v(vdd) v(xdut.tail) @n.xdut.xm2.nsg13_lv_pmos[vdss] i(vsupply)
.tran 20p 800n

* delay from the threshold crossing of the ramp node
.meas tran t_in when v(ramp)=v(vth) rise=1
.meas tran t_out when v(cmp)={vdd/2} rise=1
.meas tran delay_ns param='(t_out-t_in)*1e9'

* tail headroom at the crossing
.meas tran tail_vsd find par('v(vdd)-v(xdut.tail)') when v(ramp)=v(vth) rise=1
.meas tran tail_vdsat find @n.xdut.xm2.nsg13_lv_pmos[vdss] when v(ramp)=v(vth) rise=1
.meas tran tail_margin_v param='tail_vsd-tail_vdsat'

* recovery, from the end of each overdrive step to the output edge
.meas tran t_fall when v(cmp)={vdd/2} fall=1
.meas tran t_rise when v(cmp)={vdd/2} rise=2
.meas tran recovery_fall_ns param='(t_fall-600n)*1e9'
.meas tran recovery_rise_ns param='(t_rise-750n)*1e9'
.meas tran recovery_ns param='max(recovery_fall_ns,recovery_rise_ns)'

* supply current before the crossing, bias diode included
.meas tran current_ua avg par('-i(vsupply)*1e6') from=100n to=400n
