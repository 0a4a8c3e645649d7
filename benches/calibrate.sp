* cuasdac calibration
* A one passes through the delay line in reset (trim at 32) and again after calibration.
* The levels with the one at tap 5, at tap 6 and with no one give the centre-pair mismatch.

.param vdd=1.8 vrefp=1.2 vrefn=0
.include ../cells/cuasdac.spice
.include ../cells/cuasdac_clkbuf.spice
.include ../cells/cuasdac_clkdiv.spice
.include ../cells/cuasdac_delay.spice
.include ../cells/cuasdac_tap.spice
.include ../cells/cuasdac_core.spice
.include ../cells/cuasdac_comp.spice
.include ../tests/cases/impulse_calibrate.pwl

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
vmode mode_src 0 0
rmode mode_src mode 100
cmode mode 0 10f

xdut clk din mode rst_n cal_done cal_fail trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn
+ vdd 0 cuasdac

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
cfail cal_fail 0 5f

.save v(outp) v(outn) v(cal_done) v(cal_fail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.tran 50p 688.5n
* Merge breakpoints closer than 1 ps: a bridge event that fell within 1e-22 s of a clock
* breakpoint once collapsed the time step.
.options klu minbreak=1e-12

.control
set num_threads=1
run
let half = @vvdd[dc] / 2
let differential = v(outp) - v(outn)

* Average the last nanosecond of each symbol at the outputs
* The one enters at symbol 12 and reaches tap k's output at about 35.55 ns + k * 2.5 ns, 0.8 ns
* after its clock edge, and again 635 ns later, when the pattern has left the delay line after
* cal_done. Each window ends 0.2 ns before the next output transition, so that the trim ladder
* has settled.
meas tran zero_before avg differential from=34.35n to=35.35n
meas tran tap5_before avg differential from=49.35n to=50.35n
meas tran tap6_before avg differential from=51.85n to=52.85n
meas tran zero_after avg differential from=669.35n to=670.35n
meas tran tap5_after avg differential from=684.35n to=685.35n
meas tran tap6_after avg differential from=686.85n to=687.85n
let pre_trim_mismatch_pct = 100 * (tap5_before - tap6_before) / (tap5_before - zero_before)
let signed_mismatch_pct = 100 * (tap5_after - tap6_after) / (tap5_after - zero_after)
let pair_mismatch_pct = abs(signed_mismatch_pct)
print pre_trim_mismatch_pct signed_mismatch_pct pair_mismatch_pct

* Read both search codes from their report cycles, and the final code
meas tran done when v(cal_done)=$&half rise=1
if done gt 650e-9
  echo "error: cal_done at $&done s leaves the delay line unflushed at the second one"
end
let first_at = done - 30e-9
let second_at = done - 10e-9
let final_at = done + 20e-9
let search1_code = 0
let search2_code = 0
let final_code = 0
let bit = 0
while bit < 6
  meas tran level1 find v(trim{$&bit}) at=$&first_at
  meas tran level2 find v(trim{$&bit}) at=$&second_at
  meas tran level3 find v(trim{$&bit}) at=$&final_at
  let search1_code = search1_code + (level1 gt half) * 2^bit
  let search2_code = search2_code + (level2 gt half) * 2^bit
  let final_code = final_code + (level3 gt half) * 2^bit
  let bit = bit + 1
end
let search_at_limit = (search1_code eq 0) + (search1_code eq 63) + (search2_code eq 0) + (search2_code eq 63)
meas tran fail_level find v(cal_fail) at=$&final_at
let cal_fail = fail_level gt half
print search1_code search2_code final_code search_at_limit cal_fail
if search_at_limit > 0
  echo warning: a search ended at code 0 or 63, so the mean no longer cancels the comparator offset
end
rusage time
rusage tranpoints
.endc
.end
