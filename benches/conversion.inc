* stimulus shared by the whole and power benches: run length, bias current, threshold, clock,
* sensor, trim pins, reset and start; each bench adds its own supplies, threshold source and figures
.param csense=2p
.param tclk=4n
* both ramps at 0.3 V / 2 uA with 15% margin for the wcs capacitors, reset, swap and divide steps
.param tstop={tready + 40n + 1.15*2.35p*150k + 1.15*(csense + 0.45p)*150k + 100n}
.param vmid={vdd/2}

* bias and threshold, the benches drive vth_source
iib ibias 0 2u
rib ibias 0 20meg
cib ibias 0 1p
rthreshold vth_source vth 2k

* clock, 250 MHz with 100 ps edges
vclock clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n {tclk})
rclock clk_source clk 50

* sensor with its parasitics
rsensor sen sen_plate 100
csensor sen_plate 0 {csense}
cpad sen 0 0.3p
rleak sen 0 500meg

* trim pins
vtrim0 trim0 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}

* reset and start
vreset reset_source 0 pwl(0 0 {tready + 10n} 0 {tready + 10.1n} {vdd})
rreset reset_source rst_n 50
vstart start_source 0 pwl(0 0 {tready + 15n} 0 {tready + 15.1n} {vdd} {tready + 23n} {vdd} {tready + 23.1n} 0)
rstart start_source start 50
