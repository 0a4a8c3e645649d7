comparator decision and delay
.param vdd=1.8
.csparam vdd={vdd}
.include ../cells/cuasdac_comp.spice

* feed the supply
vdd vdd 0 {vdd}

* model the dac outputs, 0.6 V common mode and 50 ohm each
* Four decisions sample level zero, then step by -20 mV, +50 uV, +20 mV and
* -50 uV. Each small step follows a large one of the other sign, so any
* residue of the last decision would push it the wrong way. The level steps
* 0.5 ns after sample falls.
vsource_p source_p 0 pwl(0 0.6 20.5n 0.6 20.6n 0.59 40n 0.59 40.1n 0.6
+ 60.5n 0.6 60.6n 0.600025 80n 0.600025 80.1n 0.6
+ 100.5n 0.6 100.6n 0.61 120n 0.61 120.1n 0.6
+ 140.5n 0.6 140.6n 0.599975)
vsource_n source_n 0 pwl(0 0.6 20.5n 0.6 20.6n 0.61 40n 0.61 40.1n 0.6
+ 60.5n 0.6 60.6n 0.599975 80n 0.599975 80.1n 0.6
+ 100.5n 0.6 100.6n 0.59 120n 0.59 120.1n 0.6
+ 140.5n 0.6 140.6n 0.600025)
rsource_p source_p inp 50
rsource_n source_n inn 50

* drive the controls through 1 ohm, 100 ps edges
ven en_source 0 {vdd}
vsample sample_source 0 pulse({vdd} 0 20n 100p 100p 19.9n 40n)
vstrobe strobe_source 0 pulse(0 {vdd} 30n 100p 100p 19.9n 40n)
ren en_source en 1
rsample sample_source sample 1
rstrobe strobe_source strobe 1

xcomp inp inn en sample strobe dec vdd 0 cuasdac_comp

* load dec with one buffer
xload dec 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set ngbehavior=hsa
save v(dec) v(strobe) i(vdd)
tran 10p 160n

* preset every measure
* A failed measure keeps its old value, so each starts from an impossible one.
let half = vdd / 2
let level_large_neg = -1
let level_pos = -1
let level_large_pos = -1
let level_neg = -1
let delay_pos = -1
let delay_neg = -1
let supply = 1

* read dec 8 ns after each strobe
meas tran level_large_neg find v(dec) at=38n
meas tran level_pos find v(dec) at=78n
meas tran level_large_pos find v(dec) at=118n
meas tran level_neg find v(dec) at=158n

* time the small steps from strobe
meas tran delay_pos trig v(strobe) val=$&half rise=2 targ v(dec) val=$&half td=70n rise=1
meas tran delay_neg trig v(strobe) val=$&half rise=4 targ v(dec) val=$&half td=150n fall=1

* average the supply while sampling
meas tran supply avg i(vdd) from=5n to=19n

* print the figures
let failed = (level_large_neg lt 0) + (level_pos lt 0) + (level_large_pos lt 0) + (level_neg lt 0) + (delay_pos lt 0) + (delay_neg lt 0) + (supply gt 0)
let decision_large_neg = level_large_neg gt half
let decision_pos = level_pos gt half
let decision_large_pos = level_large_pos gt half
let decision_neg = level_neg gt half
let delay_pos_ns = delay_pos * 1e9
let delay_neg_ns = delay_neg * 1e9
let delay_ns = delay_pos_ns
if delay_neg_ns gt delay_pos_ns
  let delay_ns = delay_neg_ns
end
let supply_ua = -supply * 1e6
let wrong_decisions = decision_large_neg + (1 - decision_pos) + (1 - decision_large_pos) + decision_neg
echo "measures_failed = $&failed"
echo "wrong_decisions = $&wrong_decisions"
echo "decision_large_neg = $&decision_large_neg"
echo "decision_pos = $&decision_pos"
echo "decision_large_pos = $&decision_large_pos"
echo "decision_neg = $&decision_neg"
echo "delay_pos_ns = $&delay_pos_ns"
echo "delay_neg_ns = $&delay_neg_ns"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $&supply_ua"
rusage time
.endc
.end
