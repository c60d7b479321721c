* comparator input noise: first-stage output noise over 1 MHz to 10 GHz, referred to the input by its gain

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

* input held at the threshold, so the first stage sits balanced
vinput drive 0 dc 0.3 ac 1
rinput drive ramp 100
xwire_ramp ramp 0 cparasitic c=20f

xdut vdd 0 ramp vth cmp ib comparator

* load of the cmp net
xcontrol control_in cmp vdd 0 sg13g2_buf_1
xwire_cmp cmp 0 cparasitic c=25f
xstop_load cmp 0 cparasitic c=40f

* the lower edge is about 1/(2 x the longest ramp)
* the device terms go to comparator_noise_terms.txt
* a figure that is not finite and positive ends the run with an error
.control
noise v(xdut.first) vinput dec 20 1meg 10g 1
setplot noise1
let gain_square = onoise_spectrum[0]^2 / inoise_spectrum[0]^2
let input_density = inoise_spectrum[0]
setplot noise2
let gain_first = sqrt(noise1.gain_square)
let noise_uv = sqrt(onoise_total^2 / noise1.gain_square) * 1e6
let noise_band_mhz = onoise_total^2 / (noise1.gain_square * noise1.input_density^2) / 1e6
print all > comparator_noise_terms.txt

let valid = 1
foreach name gain_first noise_uv noise_band_mhz
  let value = $name
  if (value > 0) & (value < 1e30)
  else
    let valid = 0
  end
end
if valid
  echo "gain_first = $&gain_first"
  echo "noise_uv = $&noise_uv"
  echo "noise_band_mhz = $&noise_band_mhz"
else
  echo "Error: a noise figure is not finite and positive"
end
.endc
