* control timing
* the control moves its outputs 150 ps after a rising clock edge, and kit buffers carry them to the mux
.param period=4n clock_to_output=150p edge=100p
.param t_isolate={8*period}
.param t_reference={9*period}
.param reference_cycles=94
.param t_swap={t_reference+reference_cycles*period}
.param t_sensor={t_swap+4*period}

* one ramp path with its bench sources and control
.subckt ramp_path supply params: csense=3p
.param sensor_cycles={floor((csense+0.45p)*0.3/2u/period)+6}
.param t_done={t_sensor+sensor_cycles*period}
.param t0={clock_to_output} t1={clock_to_output+edge}

rsupply supply vdd 1
iib ibias 0 2u
rib ibias 0 20meg
cib ibias 0 1p
vthreshold threshold 0 0.3
rthreshold threshold vth 2k

* sensor with its pad and leakage
rsensor sen sensor 100
csensor sensor 0 {csense}
cpad sen 0 0.3p
rleak sen 0 500meg

* control outputs, idle and reset until t_isolate
vdis dis_logic 0 pwl(0 {vdd} {t_reference+t0} {vdd} {t_reference+t1} 0 {t_swap+t0} 0 {t_swap+t1} {vdd}
+ {t_sensor+t0} {vdd} {t_sensor+t1} 0 {t_done+t0} 0 {t_done+t1} {vdd})
vsel_ref sel_ref_logic 0 pwl(0 {vdd} {t_swap+t0} {vdd} {t_swap+t1} 0 {t_done+t0} 0 {t_done+t1} {vdd})
vsel_sen sel_sen_logic 0 pwl(0 {vdd} {t_isolate+t0} {vdd} {t_isolate+t1} 0 {t_swap+t0} 0 {t_swap+t1} {vdd})
xbuffer_dis dis dis_logic vdd 0 sg13g2_buf_1
xbuffer_sel_ref sel_ref sel_ref_logic vdd 0 sg13g2_buf_1
xbuffer_sel_sen sel_sen sel_sen_logic vdd 0 sg13g2_buf_1

xsource vdd 0 ibias ramp ib_cmp ib_dly charge_source
xmux vdd 0 ramp sen sel_ref sel_sen dis input_mux
xcomparator vdd 0 ramp vth cmp ib_cmp comparator

* delay bias input, a pmos diode as in delay_bias
xdelay_bias ib_dly ib_dly vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads as in the analog top
xwire_ramp ramp 0 cparasitic c=20f
xwire_sen sen 0 cparasitic c=25f
xwire_vth vth 0 cparasitic c=10f
xwire_cmp cmp 0 cparasitic c=25f
xwire_ib_cmp ib_cmp 0 cparasitic c=10f
xwire_ib_dly ib_dly 0 cparasitic c=15f
xwire_dis dis 0 cparasitic c=10f
xwire_sel_ref sel_ref 0 cparasitic c=10f
xwire_sel_sen sel_sen 0 cparasitic c=10f

* load of the cmp net
* the control input is a kit buffer, the stop tree root and nine tspc clock pins are taken as 40 ff
xcontrol control_in cmp vdd 0 sg13g2_buf_1
xstop_load cmp 0 cparasitic c=40f
.ends
