* cuasdac whole macro
* Reset, calibration, then 16 flush and 64 symbols of a -4 dBFS stream in normal mode and 64
* in mixing mode. The normal window follows cal_done by 16 symbols; mode rises at 860 ns.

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

* clock and stream through 1 ohm with 100 ps edges, reset and mode from a logic driver
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src clk 1
edin din_src 0 din_u 0 {vdd}
rdin din_src din 1
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 100
crst rst_n 0 10f
vmode mode_src 0 pwl(0 0 860n 0 860.1n {vdd})
rmode mode_src mode 100
cmode mode 0 10f

xdut clk din mode rst_n cal_done cal_fail trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn
+ vdd 0 cuasdac

* load: 100 ohm differential, 300 fF a side, and the status pins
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
cfail cal_fail 0 5f

.save v(outp) v(outn) v(rst_n) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
+ v(trim5) v(xdut.sce) v(xdut.xdatapath.q5) v(xdut.xdatapath.q6) v(xdut.xdatapath.g5a)
+ v(xdut.xcomparator.clock) v(vrefp) v(vrefn) v(vdd) v(vrp_src) v(vrn_src)
+ i(vvdd) i(vvrp) i(vvrn)
* Allow 200 ps steps between edges, which saves a sixth of the time points and moved the
* carrier by 0.03 % at tt.
.tran 50p 1033n 0 200p
* Merge breakpoints closer than 1 ps: a bridge event that fell within 1e-22 s of a clock
* breakpoint once collapsed the time step.
.options klu minbreak=1e-12

.control
set num_threads=1
run
let half = @vvdd[dc] / 2
let period = 2.5e-9

* calibration time from reset release
meas tran release when v(rst_n)=$&half rise=1
meas tran done when v(cal_done)=$&half rise=1
let cal_time_ns = (done - release) * 1e9
print cal_time_ns

* both search codes from their report cycles, the final code and cal_fail
let first_at = done - 30e-9
let second_at = done - 10e-9
let final_at = done + 20e-9
let search1_code = 0
let search2_code = 0
let final_code = 0
let bit = 0
while bit lt 6
  meas tran level1 find v(trim{$&bit}) at=$&first_at
  meas tran level2 find v(trim{$&bit}) at=$&second_at
  meas tran level3 find v(trim{$&bit}) at=$&final_at
  let search1_code = search1_code + (level1 gt half) * 2^bit
  let search2_code = search2_code + (level2 gt half) * 2^bit
  let final_code = final_code + (level3 gt half) * 2^bit
  let bit = bit + 1
end
meas tran fail_level find v(cal_fail) at=$&final_at
let cal_fail = fail_level gt half
print search1_code search2_code final_code cal_fail

* A failed measure keeps its old value, so each starts from an impossible one and is counted.
let measures_failed = 0

* count the clock edges where taps 5 and 6 hold the same bit while the pattern is loaded
* Flops 5 and 6 take the pattern one clock after sce rises, so counting starts two clocks
* later. Each edge is read just before the clock input starts to rise.
meas tran sce_rise when v(xdut.sce)=$&half rise=1
meas tran sce_fall when v(xdut.sce)=$&half fall=1
let edge = 1e-9 + period * (floor((sce_rise - 1e-9) / period) + 2)
let pair_equal_edges = 0
let pair_edges = 0
while edge lt sce_fall
  let bit5 = -10
  let bit6 = -10
  meas tran bit5 find v(xdut.xdatapath.q5) at=$&edge
  meas tran bit6 find v(xdut.xdatapath.q6) at=$&edge
  let measures_failed = measures_failed + (bit5 lt -5) + (bit6 lt -5)
  let pair_equal_edges = pair_equal_edges + ((bit5 gt half) eq (bit6 gt half))
  let pair_edges = pair_edges + 1
  let edge = edge + period
end
print pair_edges pair_equal_edges

* time from the compared pattern at tap 5's driver to each strobe at the latch
let strobe_count = 0
let arrival_to_strobe_ns = 1e3
while strobe_count lt 12
  let strobe_count = strobe_count + 1
  let strobe_at = -1
  let arrival_at = -1
  meas tran strobe_at when v(xdut.xcomparator.clock)=$&half rise=$&strobe_count
  let search_from = strobe_at - 25e-9
  meas tran arrival_at when v(xdut.xdatapath.g5a)=$&half td=$&search_from cross=1
  let measures_failed = measures_failed + (strobe_at lt 0) + (arrival_at lt 0)
  let margin_ns = (strobe_at - arrival_at) * 1e9
  if margin_ns lt arrival_to_strobe_ns
    let arrival_to_strobe_ns = margin_ns
  end
end
print arrival_to_strobe_ns measures_failed

* place the normal window 16 symbols after cal_done, on the symbol grid
let first_symbol = 2.25e-9
let normal_start = first_symbol + period * (ceil((done - first_symbol) / period) + 16)
let mixing_start = first_symbol + period * 348
let late = (normal_start + 64 * period) gt 857.5e-9
echo "$&normal_start $&mixing_start $&late" > windows.txt
if late gt 0
  echo "error: calibration ended at $&done s, too late for a normal window before the mode change"
end

wrdata whole.dat v(outp) v(outn)
wrdata reference.dat v(vrefp) v(vrefn)
wrdata power.dat v(vdd) i(vvdd) v(vrp_src) i(vvrp) v(vrn_src) i(vvrn)
wrdata power_vdd.dat v(vdd) i(vvdd)
wrdata power_vrefp.dat v(vrp_src) i(vvrp)
wrdata power_vrefn.dat v(vrn_src) i(vvrn)
rusage time
rusage tranpoints
.endc
.end
