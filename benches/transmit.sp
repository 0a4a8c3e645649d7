* cuasdac transmit
* A -4 dBFS stream at 100 MHz through the datapath: 16 flush and 128 symbols in normal
* mode, then 128 symbols in mixing mode, trim at its reset code 32.
* The carrier and mixing rows ask for the extracted core. Once the core is drawn, this deck
* must include the core netlist extracted in the same run and fail when that file is missing.

.param vdd=1.8 vrefp=1.2 vrefn=0
.include ../cells/cuasdac.spice
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_delay.spice
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice
.include ../tests/cases/tone_m4dbfs_transmit.pwl

* supplies and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp}
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock, stream and mode through 1 ohm with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
edin din_src 0 din_u 0 {vdd}
rdin din_src din 1
vmode mode_src 0 pwl(0 0 362.3n 0 362.4n {vdd})
rmode mode_src mix 1

* datapath with the pattern input idle and the trim at code 32
vsce sce 0 0
vpat pat 0 0
vtrim0 trim0 0 0
vtrim5 trim5 0 {vdd}
xdut clk din mix sce pat trim0 trim0 trim0 trim0 trim0 trim5 outp outn vrefp vrefn clkp vdd 0
+ cuasdac_datapath

* load: 100 ohm differential, 300 fF a side
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f

.save v(outp) v(outn) v(vdd) v(vrp_src) v(vrn_src) i(vvdd) i(vvrp) i(vvrn)
.tran 50p 690n
.options klu

.control
set num_threads=1
run
wrdata transmit.dat v(outp) v(outn)
wrdata power.dat v(vdd) i(vvdd) v(vrp_src) i(vvrp) v(vrn_src) i(vvrn)
wrdata power_vdd.dat v(vdd) i(vvdd)
wrdata power_vrefp.dat v(vrp_src) i(vvrp)
wrdata power_vrefn.dat v(vrn_src) i(vvrn)
.endc
.end
