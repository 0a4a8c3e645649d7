* cuasdac model block run: tap 6 edges
* Run by benches/model.sh in the run folder, after signoff's header and netlist. Tap 6 turns to 1 on the clock edge at 4.8 ns and back to
* 0 on the edge at 9.8 ns, while every other tap holds pattern A and the trim holds code 32.

* supplies, and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp}
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock through 1 ohm with 100 ps edges, falling edges centred on 2.3 ns + n * 2.5 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
xclk clk clkp clkn vdd 0 cuasdac_clkbuf

* tap 6 data as a flop output, 0.8 ns after the rising edges at 3.5 and 8.5 ns
* The latches are transparent while clkp is low, and clkp rises up to 0.35 ns after clk, so
* data that changes sooner reaches them early.
vd6 d6_src 0 pwl(0 0 4.3n 0 4.4n {vdd} 9.3n {vdd} 9.4n 0)
rd6 d6_src d6 1
vmix mix 0 0
xtap6 d6 clkp clkn mix g6a g6b vdd 0 cuasdac_tap

* other gates through 1 ohm: taps 0 to 5 at bit 1, taps 7 to 11 at bit 0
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
rg5a 0 g5a 1
rg5b high g5b 1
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

* trim code 32
xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b 0 0 0 0 0 high outp outn vrefp vrefn vdd 0 cuasdac_core

* load: 100 ohm differential, 300 fF a side
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f

.save v(outp) v(outn) i(vvrp) i(vvrn)
.tran 10p 14.8n
.options klu

.control
set num_threads=1
set numdgt=10
run
rusage time

* settle levels before and after each edge
let difference = v(outp) - v(outn)
let supply_p = i(vvrp)
let supply_n = i(vvrn)
meas tran level_0 avg difference from=4.1n to=4.7n
meas tran level_1 avg difference from=9.1n to=9.7n
meas tran level_2 avg difference from=14.1n to=14.7n
meas tran current_p_1 avg supply_p from=9.1n to=9.7n
meas tran current_p_2 avg supply_p from=14.1n to=14.7n
meas tran current_n_1 avg supply_n from=9.1n to=9.7n
meas tran current_n_2 avg supply_n from=14.1n to=14.7n

* integrate each edge against its final level
let after_up = difference - level_1
let after_down = difference - level_2
let extra_p_up = supply_p - current_p_1
let extra_p_down = supply_p - current_p_2
let extra_n_up = supply_n - current_n_1
let extra_n_down = supply_n - current_n_2
meas tran area_up integ after_up from=4.8n to=9.8n
meas tran area_down integ after_down from=9.8n to=14.8n
meas tran charge_p_up integ extra_p_up from=4.8n to=9.8n
meas tran charge_p_down integ extra_p_down from=9.8n to=14.8n
meas tran charge_n_up integ extra_n_up from=4.8n to=9.8n
meas tran charge_n_down integ extra_n_down from=9.8n to=14.8n
.endc
.end
