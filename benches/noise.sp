* cuasdac output noise estimate

.param vdd=1.8 vrefp=1.2 vrefn=0
* full scale of the static formula, K = 64, Ru = 3.2 kohm, RL = 100 ohm
.csparam full_scale={64/(64 + 2*3200/100)*(vrefp - vrefn)}
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice

* KLU gives wrong .noise results
.option sparse

* supplies and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp} ac 1
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock held low, normal mode
vclk clk_src 0 0
rclk clk_src clkp 1
vclkn clkn_src 0 {vdd}
rclkn clkn_src clkn 1
vmix mix 0 0

* tap data at pattern A, taps 0 to 5 high
* Pattern A is mid-scale (D = 32). Each side sees 64 units at every code, so the code only
* moves the mix of pfets and nfets in the drivers, and at zero output the noise of the
* reference feeds cancels in the difference.
vd0 d0_src 0 {vdd}
vd1 d1_src 0 {vdd}
vd2 d2_src 0 {vdd}
vd3 d3_src 0 {vdd}
vd4 d4_src 0 {vdd}
vd5 d5_src 0 {vdd}
vd6 d6_src 0 0
vd7 d7_src 0 0
vd8 d8_src 0 0
vd9 d9_src 0 0
vd10 d10_src 0 0
vd11 d11_src 0 0
rd0 d0_src d0 1
rd1 d1_src d1 1
rd2 d2_src d2 1
rd3 d3_src d3 1
rd4 d4_src d4 1
rd5 d5_src d5 1
rd6 d6_src d6 1
rd7 d7_src d7 1
rd8 d8_src d8 1
rd9 d9_src d9 1
rd10 d10_src d10 1
rd11 d11_src d11 1

* taps
xt0 d0 clkp clkn mix g0a g0b vdd 0 cuasdac_tap
xt1 d1 clkp clkn mix g1a g1b vdd 0 cuasdac_tap
xt2 d2 clkp clkn mix g2a g2b vdd 0 cuasdac_tap
xt3 d3 clkp clkn mix g3a g3b vdd 0 cuasdac_tap
xt4 d4 clkp clkn mix g4a g4b vdd 0 cuasdac_tap
xt5 d5 clkp clkn mix g5a g5b vdd 0 cuasdac_tap
xt6 d6 clkp clkn mix g6a g6b vdd 0 cuasdac_tap
xt7 d7 clkp clkn mix g7a g7b vdd 0 cuasdac_tap
xt8 d8 clkp clkn mix g8a g8b vdd 0 cuasdac_tap
xt9 d9 clkp clkn mix g9a g9b vdd 0 cuasdac_tap
xt10 d10 clkp clkn mix g10a g10b vdd 0 cuasdac_tap
xt11 d11 clkp clkn mix g11a g11b vdd 0 cuasdac_tap

* trim held at code 32
vtrim0 trim0 0 0
vtrim5 trim5 0 {vdd}

xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b trim0 trim0 trim0 trim0 trim0 trim5 outp outn vrefp vrefn vdd 0 cuasdac_core

* load: 100 ohm differential, 300 fF a side
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f

* read the circuit temperature in C
btemperature temperature 0 v = temper

* Source stepping only: gmin stepping takes about 970 iterations to the operating point at ff_cold.
.options gminsteps=0

.control
set num_threads=1
save outp outn temperature onoise_spectrum onoise_total

* check the operating point and read the temperature
op
let offset_mv = (v(outp) - v(outn)) * 1e3
let kelvin = v(temperature) + 273.15
set kelvin_text = "$&kelvin"
echo "noise bench: pattern A, offset $&offset_mv mV at $&kelvin K"

* sweep the 4 MHz band around the carrier
* Only the output noise is used, so the input source is Vref+, whose gain is near zero at
* this code. The band is swept in 100 kHz steps with a point on 100 MHz.
echo "noise bench: .noise from 98 to 102 MHz"
noise v(outp, outn) vvrp lin 41 98meg 102meg

* pick the density at the carrier
* meas does not read a noise plot, so the 100 MHz point is picked by a mask and counted.
setplot noise1
let at_carrier = abs(frequency - 100e6) lt 1e3
let measures_failed = 1 - vecmax(at_carrier)
let noise_density_nv = vecmax(onoise_spectrum * at_carrier) * 1e9
* The density is also given as the resistance whose 4kT noise it equals. With the units
* noisy it reads about 50 ohm (source and load in parallel), and near 25 ohm if they were silent.
let noise_resistance_ohm = (noise_density_nv * 1e-9)^2 / (4 * 1.380649e-23 * $kelvin_text)
set density_text = "$&noise_density_nv"
set resistance_text = "$&noise_resistance_ohm"
set failed_text = "$&measures_failed"

* integrate over the band and compare with a -10 dBFS tone
setplot noise2
let noise_band_uv = onoise_total * 1e6
let tone_rms = full_scale * 10^(-10 / 20) / sqrt(2)
let snr_band_db = 20 * log10(tone_rms / onoise_total)
let measures_failed = $failed_text + (noise_band_uv le 0)

* print the figures
echo "noise_density_nv = $density_text"
echo "noise_resistance_ohm = $resistance_text"
echo "noise_band_uv = $&noise_band_uv"
echo "snr_band_db = $&snr_band_db"
echo "measures_failed = $&measures_failed"
rusage time
.endc
.end
