release step on ideal waveforms
* dis falls at 38.25 and 362.25 ns; each ramp starts from its own intercept with its own slope
vsupply vdd 0 1.2
vdis dis 0 pwl(0 1.2 38.2n 1.2 38.3n 0 346.2n 0 346.3n 1.2 SECOND_FALL)
.subckt ideal_ramp
vramp ramp 0 pwl(0 0 38.25n 0 38.251n REF_START 338.25n REF_END 346.25n 0 362.25n 0 362.251n SEN_START 700n SEN_END)
.ends
xdut ideal_ramp
.tran 100p 700n
CONTROL
.end
