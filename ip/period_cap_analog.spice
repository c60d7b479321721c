.subckt period_cap_analog vdd vss ibias vth clk sen trim0 trim1 trim2 dis sel_ref sel_sen line_en cmp
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7

* ramp path
xsource vdd vss ibias ramp ib_cmp ib_dly charge_source
xmux vdd vss ramp sen sel_ref sel_sen dis input_mux
xcomparator vdd vss ramp vth cmp ib_cmp comparator

* fine converter
xtdc vdd vss clk line_en cmp ib_dly trim0 trim1 trim2 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 tap_q7
+ tdc_core

* wire loads
* estimated from a floorplan with the core beside the mux, about 0.1 fF/um on metal 2 and 3
* ramp runs 200 um from the mirror over the mux to the comparator gate, sen 250 um to the pad,
* and cmp 250 um to the stop tree root and the control
xwire_ramp ramp vss cparasitic c=20f
xwire_sen sen vss cparasitic c=25f
xwire_vth vth vss cparasitic c=10f
xwire_cmp cmp vss cparasitic c=25f
xwire_clk clk vss cparasitic c=15f
xwire_ib_cmp ib_cmp vss cparasitic c=10f
xwire_ib_dly ib_dly vss cparasitic c=15f
xwire_dis dis vss cparasitic c=10f
xwire_sel_ref sel_ref vss cparasitic c=10f
xwire_sel_sen sel_sen vss cparasitic c=10f
xwire_line_en line_en vss cparasitic c=10f
xwire_tap0 tap_q0 vss cparasitic c=5f
xwire_tap1 tap_q1 vss cparasitic c=5f
xwire_tap2 tap_q2 vss cparasitic c=5f
xwire_tap3 tap_q3 vss cparasitic c=5f
xwire_tap4 tap_q4 vss cparasitic c=5f
xwire_tap5 tap_q5 vss cparasitic c=5f
xwire_tap6 tap_q6 vss cparasitic c=5f
xwire_tap7 tap_q7 vss cparasitic c=5f
.ends
