power bench measures on ideal waveforms
* the phase edges of the tt run (ns): begin 18.28, isolate 34.36, reference release 38.40, its capture
* 118.38, sensor release 134.38, its capture 222.26, done 286.34; the tests write the supply currents
.param tclk=4n vdd=1.2 temperature=27
PARAMETERS
vanalog analog_source 0 1.2
ianalog analog_source 0 pwl(ANALOG_LOAD)
vcontrol control_source 0 1.2
icontrol control_source 0 100u
vline line_en 0 pwl(0 0 18.23n 0 18.33n 1.2 222.21n 1.2 222.31n 0)
vsel sel_sen 0 pwl(0 1.2 34.31n 1.2 34.41n 0 118.33n 0 118.43n 1.2)
vdis dis 0 pwl(0 1.2 38.35n 1.2 38.45n 0 118.33n 0 118.43n 1.2 134.33n 1.2 134.43n 0 222.21n 0 222.31n 1.2)
vdone done 0 pwl(0 0 DONE_AT 0 DONE_END 1.2)
vthreshold vth 0 0.3
* the clock source delivers 10 uA at 1.2 V, 12 uW; the line and its taps only fill the lock waves
vclock clk_source 0 1.2
iclock clk_source 0 10u
vclk clk 0 1.2
vcmp cmp 0 0
* the reference ramp climbs 1 mV/ns from its release, the sensor ramp 0.5 mV/ns
.subckt idle_line
vline line 0 0
vtap1 s_1 0 0
vtap2 s_2 0 0
vtap3 s_3 0 0
vtap4 s_4 0 0
vtap5 s_5 0 0
vtap6 s_6 0 0
vtap7 s_7 0 0
vtap8 s_8 0 0
.ends
.subckt ideal_ramp
vramp ramp 0 pwl(0 0 38.4n 0 118.38n 80.0m 118.48n 0 134.38n 0 334.38n 100m)
xtdc idle_line
.ends
xdut ideal_ramp
.tran 100p {tpower}
CONTROL
.end
