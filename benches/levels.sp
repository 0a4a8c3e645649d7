* cuasdac static levels
* One operating point per D value from 0 to K, through the taps and the core with the
* clock held low (latches transparent) and the trim at its reset code 32.

.param vdd=1.8 vrefp=1.2 vrefn=0
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice

* supplies and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp}
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock held low, normal mode
vclk clk_src 0 0
rclk clk_src clkp 1
vclkn clkn_src 0 {vdd}
rclkn clkn_src clkn 1
vmix mix 0 0

* tap data, one source a flop output
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 0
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

* Source stepping only: gmin stepping takes about 970 iterations an operating point at ff_cold.
* KLU takes an operating point of the core's full resistance extraction in about 25 s at
* ff_cold, where the default solver takes 9 minutes.
.options gminsteps=0 klu

.control
set num_threads=1
setplot new
set store = $curplot
let level = vector(65)
let code_d = vector(65)
setscale code_d
* Tap bits for each D, bit k of the code is tap k, found as subset sums of |h|
compose pattern values 2457 2456 2459 2458 3483 2461 2460 2463 2462 2450 2440 2453 2452
+ 2455 2454 2444 2447 2446 2434 2472 2437 2436 2439 2438 2476 2479 2478 2466 2536 2469
+ 2468 2471 2470 2540 2543 2542 2530 2408 2533 2532 2535 2534 2412 2415 2414 2402 2279
+ 2405 2404 2407 2406 2146 2917 2149 2148 2151 2150 3175 2661 2660 2663 2662 3687 3686 1638
let supply = @vvdd[dc]
let index = 0
while index < 65
  let code = pattern[index]
  let bit = 0
  while bit < 12
    let value = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    let volts = value * supply
    alter vd{$&bit} dc = $&volts
    let bit = bit + 1
  end
  op
  let differential = v(outp) - v(outn)
  set sample = "$&differential"
  setplot $store
  let level[index] = $sample
  let index = index + 1
end
wrdata levels.dat level
rusage time
.endc
.end
