comparator step response before the strobe
.param vdd=1.8
.csparam vdd={vdd}
.include ../cells/cuasdac_comp.spice

* feed the supply
vdd vdd 0 {vdd}

* model the dac outputs, 0.6 V common mode and 50 ohm each
* The compared pattern arrives 2 ns after sample falls as a 1 mV differential step.
vsource_p source_p 0 pwl(0 0.6 22n 0.6 22.1n 0.6005)
vsource_n source_n 0 pwl(0 0.6 22n 0.6 22.1n 0.5995)
rsource_p source_p inp 50
rsource_n source_n inn 50

* drive the controls through 1 ohm, 100 ps edges; the latch stays in precharge
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vstrobe strobe_source 0 0
ren en_source en 1
rsample sample_source sample 1
rstrobe strobe_source strobe 1

xcomp inp inn en sample strobe dec vdd 0 cuasdac_comp
cload dec 0 3f

.save v(xcomp.amp2_p) v(xcomp.amp2_n)
.tran 10p 90n

.control
set num_threads=1
run
let latch_input = v(xcomp.amp2_p) - v(xcomp.amp2_n)

* read the latch input before the step, at 8, 10 and 12 ns after it, and settled
meas tran before find latch_input at=21.9n
meas tran at_8ns find latch_input at=30.1n
meas tran at_10ns find latch_input at=32.1n
meas tran at_12ns find latch_input at=34.1n
meas tran settled find latch_input at=88n
let step_gain = (settled - before) / 1e-3
let share_8ns_pct = 100 * (at_8ns - before) / (settled - before)
let share_10ns_pct = 100 * (at_10ns - before) / (settled - before)
let share_12ns_pct = 100 * (at_12ns - before) / (settled - before)
print step_gain share_8ns_pct share_10ns_pct share_12ns_pct
wrdata settle.dat latch_input
rusage time
.endc
.end
