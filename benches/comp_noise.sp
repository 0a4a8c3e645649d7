comparator noise estimate
.param vdd=1.8
.csparam vdd={vdd}
.include ../cells/cuasdac_comp.spice

* KLU gives wrong .noise results
.option sparse

* feed the supply
vdd vdd 0 {vdd}

* model the dac outputs, 0.6 V common mode and 50 ohm each
vdifference difference 0 dc 0 ac 1
vcommon common_source 0 0.6
esource_p source_p common_source difference 0 0.5
esource_n source_n common_source difference 0 -0.5
rsource_p source_p inp 50
rsource_n source_n inn 50

* hold the evaluation phase, latch precharged
ven en 0 {vdd}
vsample sample 0 0
vstrobe strobe 0 0

xcomp inp inn en sample strobe dec vdd 0 cuasdac_comp

* load dec like one buffer input
cload dec 0 3f

* tie the top plates to their bias
* The top plates float while sample is low, and the operating point leaves
* them wherever leakage puts them. Noiseless 1 Gohm holds them at the bias
* and puts the high-pass corner near 25 Hz.
rhold_p xcomp.top_p xcomp.common 1e9 noisy=0
rhold_n xcomp.top_n xcomp.common 1e9 noisy=0

* read the circuit temperature in C
btemperature temperature 0 v = temper

.control
set num_threads=1
set ngbehavior=hsa

* read the temperature and the sampling capacitance
* Values pass between plots as strings, because each analysis opens a plot.
op
let kelvin = v(temperature) + 273.15
let sampling_c = @c.xcomp.xcap_p.c1[capacitance]
set kelvin_text = "$&kelvin"
set sampling_text = "$&sampling_c"

* measure the attenuation from the inputs to the top plates
ac lin 1 1meg 1meg
let attenuation = mag(v(xcomp.top_p) - v(xcomp.top_n))
set attenuation_text = "$&attenuation"

* estimate the preamp noise at the latch input
* This is an estimate from .noise, not a transient noise run. The output noise
* is integrated from 1 MHz to 20 GHz and divided by the gain from the input.
* Slower noise holds still through a 600 ns calibration and leaves with the
* offset when the two searches are averaged.
noise v(xcomp.amp2_p, xcomp.amp2_n) vdifference dec 20 1meg 20g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_text = "$&gain"
setplot noise2
let preamp_noise_uv = onoise_total / $gain_text * 1e6

* refer kT/C of both top plate nodes to the input
let ktc_noise_uv = sqrt(2 * 1.380649e-23 * $kelvin_text / ($sampling_text * $attenuation_text)) * 1e6
let total_noise_uv = sqrt(preamp_noise_uv^2 + ktc_noise_uv^2)
let temperature_c = $kelvin_text - 273.15
let sampling_pf = $sampling_text * 1e12

* print the figures
echo "temperature_c = $&temperature_c"
echo "sampling_pf = $&sampling_pf"
echo "attenuation = $attenuation_text"
echo "preamp_gain = $gain_text"
echo "preamp_noise_uv = $&preamp_noise_uv"
echo "ktc_noise_uv = $&ktc_noise_uv"
echo "total_noise_uv = $&total_noise_uv"
rusage time
.endc
.end
