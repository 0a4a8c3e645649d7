* cuasdac drawn core
* The schematic datapath drives the extracted core with 16 flush and 64 symbols of a -4 dBFS
* stream in normal mode, trim at its reset code 32.

.param vdd=1.8 vrefp=1.2 vrefn=0
.include ../cells/cuasdac.spice
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_delay.spice
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice
.include ../tests/cases/tone_m4dbfs_core.pwl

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
vmode mode_src 0 0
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

* the carrier window ends at 202.5 ns, after 80 symbols
.save v(outp) v(outn)
.tran 50p 205n
.options klu

.control
set num_threads=1
run
rusage time
rusage tranpoints
wrdata core.dat v(outp) v(outn)
.endc
.end
