* cuasdac whole macro
* Reset, calibration, then 16 flush and 64 symbols of a -4 dBFS stream in normal mode.

.param vdd=1.8 vrefp=1.2 vrefn=0
.include ../cells/cuasdac.spice
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_clkdiv.spice
.include ../cells/cuasdac_delay.spice
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice
.include ../cells/cuasdac_comp.spice
.include ../tests/cases/tone_m4dbfs_whole.pwl

* supplies and references through 1 ohm
vvdd vdd 0 {vdd}
vvrp vrp_src 0 {vrefp}
rvrp vrp_src vrefp 1
vvrn vrn_src 0 {vrefn}
rvrn vrn_src vrefn 1

* clock, stream, reset and mode through 1 ohm with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
edin din_src 0 din_u 0 {vdd}
rdin din_src din 1
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1
vmode mode_src 0 0
rmode mode_src mode 1

xdut clk din mode rst_n cal_done trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd 0
+ cuasdac

* load: 100 ohm differential, 300 fF a side, and the trim and done pins
rload outp outn 100
cloadp outp 0 300f
cloadn outn 0 300f
ctrim0 trim0 0 5f
ctrim1 trim1 0 5f
ctrim2 trim2 0 5f
ctrim3 trim3 0 5f
ctrim4 trim4 0 5f
ctrim5 trim5 0 5f
cdone cal_done 0 5f

.save v(outp) v(outn) v(rst_n) v(cal_done)
.tran 50p 842n
.options klu

.control
set num_threads=1
run
let half = @vvdd[dc] / 2
meas tran release when v(rst_n)=$&half rise=1
meas tran done when v(cal_done)=$&half rise=1
let cal_time_ns = (done - release) * 1e9
print cal_time_ns
* The carrier window starts at 680 ns, so calibration must be over 16 symbols before it.
if done > 640e-9
  echo Error: calibration ended after 640 ns, too late for the carrier window
end
wrdata whole.dat v(outp) v(outn)
.endc
.end
