* cuasdac centre pair edges

.param vdd=1.8 vrefp=1.2 vrefn=0
.csparam half={vrefp/2}
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice

* supplies and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp}
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock through 1 ohm with 100 ps edges, falling edges at 2.3 ns + n * 2.5 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
xclk clk clkp clkn vdd 0 cuasdac_clkbuf

* normal mode
vmix mix_src 0 0
rmix mix_src mix 1

* taps 5 and 6 as flop outputs, 0.8 ns after the rising clock edges
* Both taps turn to 1 on the clock edges at 4.8 and 14.8 ns and back to 0 at 9.8 and
* 19.8 ns. Only the second pair of edges is measured, after the references have settled.
vdata data 0 pwl(0 0 4.3n 0 4.4n {vdd} 9.3n {vdd} 9.4n 0 14.3n 0 14.4n {vdd} 19.3n {vdd} 19.4n 0)
rd5 data d5 1
rd6 data d6 1
xtap5 d5 clkp clkn mix g5a g5b vdd 0 cuasdac_tap
xtap6 d6 clkp clkn mix g6a g6b vdd 0 cuasdac_tap

* other gates through 1 ohm: taps 0 to 4 at bit 1, taps 7 to 11 at bit 0
vhigh high 0 {vdd}
rg0a 0 g0a 1
rg0b high g0b 1
rg1a 0 g1a 1
rg1b high g1b 1
rg2a 0 g2a 1
rg2b high g2b 1
rg3a 0 g3a 1
rg3b high g3b 1
rg4a 0 g4a 1
rg4b high g4b 1
rg7a high g7a 1
rg7b 0 g7b 1
rg8a high g8a 1
rg8b 0 g8b 1
rg9a high g9a 1
rg9b 0 g9b 1
rg10a high g10a 1
rg10b 0 g10b 1
rg11a high g11a 1
rg11b 0 g11b 1

* trim code 32 through 1 ohm
rtrim0 0 trim0 1
rtrim1 0 trim1 1
rtrim2 0 trim2 1
rtrim3 0 trim3 1
rtrim4 0 trim4 1
rtrim5 high trim5 1

xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd 0 cuasdac_core

* load: 100 ohm differential, 300 fF a side
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f

.save v(xcore.d5a) v(xcore.d5b) v(xcore.d6a) v(xcore.d6b)
.tran 10p 22n
.options klu

.control
set num_threads=1
set numdgt=6
run
rusage time

* cross vrefp/2 on the second pair of data edges
* Side a rises when the taps turn to 1, side b when they turn back to 0.
meas tran rise_5a when v(xcore.d5a)=$&half rise=1 from=14.3n to=19.3n
meas tran rise_6a when v(xcore.d6a)=$&half rise=1 from=14.3n to=19.3n
meas tran fall_5b when v(xcore.d5b)=$&half fall=1 from=14.3n to=19.3n
meas tran fall_6b when v(xcore.d6b)=$&half fall=1 from=14.3n to=19.3n
meas tran fall_5a when v(xcore.d5a)=$&half fall=1 from=19.3n to=22n
meas tran fall_6a when v(xcore.d6a)=$&half fall=1 from=19.3n to=22n
meas tran rise_5b when v(xcore.d5b)=$&half rise=1 from=19.3n to=22n
meas tran rise_6b when v(xcore.d6b)=$&half rise=1 from=19.3n to=22n

* tap 5 less tap 6
let edge_a_rise_ps = 1e12 * (rise_5a - rise_6a)
let edge_a_fall_ps = 1e12 * (fall_5a - fall_6a)
let edge_b_rise_ps = 1e12 * (rise_5b - rise_6b)
let edge_b_fall_ps = 1e12 * (fall_5b - fall_6b)
let worst_a = max(abs(edge_a_rise_ps), abs(edge_a_fall_ps))
let worst_b = max(abs(edge_b_rise_ps), abs(edge_b_fall_ps))
let edge_worst_ps = max(worst_a, worst_b)
print edge_a_rise_ps edge_a_fall_ps edge_b_rise_ps edge_b_fall_ps edge_worst_ps
.endc
.end
