* cuasdac calibration clock divider
* The clock buffer drives the divider, which is released from reset at 5 ns.

.param vdd=1.8
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_clkdiv.spice

vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 1
xclk clk clkp clkn vdd 0 cuasdac_clkbuf
xdivider clkp rst_n clk_cal vdd 0 cuasdac_clkdiv

* loads: taps and flops on the clock pair, one bridge input on clk_cal
cloadp clkp 0 200f
cloadn clkn 0 120f
cload clk_cal 0 5f

.save v(clk) v(clk_cal)
.tran 10p 70n
.options klu

.control
set num_threads=1
run
let half = @vvdd[dc] / 2
meas tran first_rise when v(clk_cal)=$&half rise=1
meas tran second_rise when v(clk_cal)=$&half rise=2
meas tran second_fall when v(clk_cal)=$&half fall=2
let period_ns = (second_rise - first_rise) * 1e9
let high_ns = (second_fall - second_rise) * 1e9

* delay from the last clk edge at mid-supply, which crosses at 1.05 ns + k * 2.5 ns
let last_edge = 1.05e-9 + 2.5e-9 * floor((second_rise - 1.05e-9) / 2.5e-9)
let delay_ns = (second_rise - last_edge) * 1e9
print period_ns high_ns delay_ns
rusage time
.endc
.end
