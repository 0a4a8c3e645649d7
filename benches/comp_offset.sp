comparator input offset with mismatch
.param vdd=1.8
.csparam vdd={vdd}
.include ../cells/cuasdac_comp.spice

* feed the supply
vdd vdd 0 {vdd}

* model the dac outputs, 0.6 V common mode and 50 ohm each
* The level steps by v(step) 0.5 ns after sample falls. The search alters
* v(step) and never reparses, so one mismatch draw serves every run.
vstep step 0 dc 0
vphase phase 0 pwl(0 0 20.5n 0 20.6n 1)
bsource_p source_p 0 v = 0.6 + v(step) * v(phase) / 2
bsource_n source_n 0 v = 0.6 - v(step) * v(phase) / 2
rsource_p source_p inp 50
rsource_n source_n inn 50

* drive the controls through 1 ohm, 100 ps edges
ven en_source 0 {vdd}
vsample sample_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vstrobe strobe_source 0 pwl(0 0 30n 0 30.1n {vdd})
ren en_source en 1
rsample sample_source sample 1
rstrobe strobe_source strobe 1

xcomp inp inn en sample strobe dec vdd 0 cuasdac_comp

* load dec like one buffer input
cload dec 0 3f

.control
set num_threads=1
set ngbehavior=hsa
save v(dec)
let half = vdd / 2
let low = -5e-3
let high = 5e-3
let failed = 0

* check that the range holds the threshold
* Each run's plot is destroyed once dec is read, so the search vectors stay
* in the constant plot.
alter vstep dc = -5e-3
tran 20p 38n
let level_now = v(dec)[length(v(dec)) - 1]
set level_text = "$&level_now"
destroy all
let failed = failed + ($level_text gt half)
alter vstep dc = 5e-3
tran 20p 38n
let level_now = v(dec)[length(v(dec)) - 1]
set level_text = "$&level_now"
destroy all
let failed = failed + ($level_text lt half)

* bisect the step at which dec turns 1, 12 steps of the 10 mV range
let count = 0
while count lt 12
  let middle = (low + high) / 2
  alter vstep dc = $&middle
  tran 20p 38n
  let level_now = v(dec)[length(v(dec)) - 1]
  set level_text = "$&level_now"
  destroy all
  if $level_text gt half
    let high = middle
  else
    let low = middle
  end
  echo "step $&count threshold between $&low and $&high"
  let count = count + 1
end

* print the figures
let offset_mv = (low + high) / 2 * 1e3
echo "range_failed = $&failed"
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
