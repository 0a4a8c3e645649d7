* cuasdac clock buffer skew
* Both edges of clkp against clkn at mid-supply, loaded with the taps, flops and wiring.

.param vdd=1.8
.include ../cells/cuasdac_clkbuf.spice

vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
xclk clk clkp clkn vdd 0 cuasdac_clkbuf

* gate loads: clkp drives 12 taps, 14 flops and the divider, clkn only the 12 taps
cloadp clkp 0 200f
cloadn clkn 0 120f

.save v(clk) v(clkp) v(clkn)
.tran 5p 12n

.control
set num_threads=1
run
let half = @vvdd[dc] / 2
meas tran rise_p when v(clkp)=$&half rise=3
meas tran fall_n when v(clkn)=$&half fall=3
meas tran fall_p when v(clkp)=$&half fall=3
meas tran rise_n when v(clkn)=$&half rise=3
meas tran input_rise when v(clk)=$&half rise=3
let skew_rise_ps = (rise_p - fall_n) * 1e12
let skew_fall_ps = (fall_p - rise_n) * 1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let delay_ps = (rise_p - input_rise) * 1e12
print skew_rise_ps skew_fall_ps skew_ps delay_ps
rusage time
rusage tranpoints
.endc
.end
