* cuasdac trim ladder over every code
* Patterns A and B at each of the 64 codes through taps and core, for the step of every code.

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

* trim code, one source a bit
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd 0 cuasdac_core

* load: 100 ohm differential, 300 fF a side
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f

.control
set num_threads=1
let supply = @vvdd[dc]

* Pattern bits with tap k as bit k: A = 0x03f, B = 0x05f
compose pattern values 63 95
setplot new
set store = $curplot
let swing = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let volts = (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))) * supply
    alter vtrim{$&bit} dc = $&volts
    let bit = bit + 1
  end
  let which = 0
  while which < 2
    let word = pattern[which]
    let bit = 0
    while bit < 12
      let volts = (floor(word / 2^bit) - 2 * floor(word / 2^(bit + 1))) * supply
      alter vd{$&bit} dc = $&volts
      let bit = bit + 1
    end
    op
    let differential = v(outp) - v(outn)
    set sample = "$&differential"
    setplot $store
    if which = 0
      let level_a = $sample
    else
      let swing[code] = level_a - $sample
    end
    let which = which + 1
  end
  let code = code + 1
end

* Step between neighbouring codes against the mean step
let steps = swing[1,63] - swing[0,62]
let mean_step_uv = 1e6 * (swing[63] - swing[0]) / 63
let smallest_step_uv = 1e6 * vecmin(steps)
let largest_step_uv = 1e6 * vecmax(steps)
let dnl_min_lsb = smallest_step_uv / mean_step_uv - 1
let dnl_max_lsb = largest_step_uv / mean_step_uv - 1
let monotonic = smallest_step_uv gt 0
print mean_step_uv smallest_step_uv largest_step_uv dnl_min_lsb dnl_max_lsb monotonic
setscale swing
wrdata trim_sweep.dat swing
rusage time
.endc
.end
