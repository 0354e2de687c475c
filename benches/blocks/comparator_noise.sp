comparator_noise: the preamplifier's input noise over a window, amplifying and as sampled at the release

.include ../../cells/bias_reference.spice
.include ../../cells/comparator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias vref ready bias_reference

* INPUTS
* OUT and IN at the trim level through the swap's on resistance
vleft left_src 0 dc 0.85 ac 1
vright right 0 dc 0.85
xpass_left left_src vdd left 0 sg13_hv_nmos w=2u l=0.5u ; the comparator's swap gate
xpass_right right vdd right_gate 0 sg13_hv_nmos w=2u l=0.5u ; the comparator's swap gate

* RELEASED PREAMPLIFIER
* The reset switches are off. 1e15 H joins each store to its output, so the operating point is the one the
* reset leaves, and above 0.01 Hz the stores hold.
xamplify vdd 0 left right_gate 0 pbias outl outr store_l store_r comparator_preamp
lhold_l outl store_l 1e15
lhold_r outr store_r 1e15

* PREAMPLIFIER IN RESET
vleft_reset left_reset_src 0 dc 0.85 ac 0
xpass_reset left_reset_src vdd left_reset 0 sg13_hv_nmos w=2u l=0.5u ; the comparator's swap gate
xreset vdd 0 left_reset right_gate vdd pbias outl_reset outr_reset store_l_reset store_r_reset comparator_preamp

.control
op
let tail_v = v(xamplify.tail)
let outl_v = v(outl)

* amplifying gain and noise over the window
noise v(outl, outr) vleft dec 100 0.1 10meg
setplot noise1
let window = 495 * 62.5u
let count = length(frequency)
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let weight = 2 + (frequency lt (10 / window)) * (4 * sin(pi * frequency * window)^2 - 2)
let density = weight * (onoise_spectrum / gain)^2
let low = density[0, count - 2]
let high = density[1, count - 1]
let step = frequency[1, count - 1] - frequency[0, count - 2]
let window_noise_v = sqrt(mean((low + high) / 2 * step) * (count - 1))
let flat = (onoise_spectrum / gain)^2
let cut = frequency ge (1 / window)
let flat_low = flat[0, count - 2] * cut[0, count - 2]
let flat_high = flat[1, count - 1] * cut[1, count - 1]
let band_noise_v = sqrt(mean((flat_low + flat_high) / 2 * step) * (count - 1))
let noise_1khz = inoise_spectrum[400]
let frequency_1khz = frequency[400]

* the same in reset, referred through the reset gain from the input to the stores
alter vleft ac=0
alter vleft_reset ac=1
noise v(store_l_reset, store_r_reset) vleft_reset dec 20 0.1 100meg
setplot noise3
let reset_gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise4
let sampled_noise_v = onoise_total / noise3.reset_gain

let total_noise_v = sqrt(noise1.window_noise_v^2 + sampled_noise_v^2)
let window_uv = 1e6 * noise1.window_noise_v
let band_uv = 1e6 * noise1.band_noise_v
let sampled_uv = 1e6 * sampled_noise_v
let total_uv = 1e6 * total_noise_v
let gain_dc = noise1.gain
let reset_gain_dc = noise3.reset_gain
let density_1khz_nv = 1e9 * noise1.noise_1khz
let ok = (gain_dc gt 100) * (reset_gain_dc gt 3)
echo "preamp_ok = $&ok"
echo "gain_dc = $&gain_dc"
echo "reset_gain_dc = $&reset_gain_dc"
echo "density_1khz_nv = $&density_1khz_nv"
echo "window_noise_uv = $&window_uv"
echo "band_noise_uv = $&band_uv"
echo "sampled_noise_uv = $&sampled_uv"
echo "total_noise_uv = $&total_uv"
.endc
.end
