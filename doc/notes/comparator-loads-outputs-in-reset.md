# Comparator loading the outputs in reset

The controller first held `cmp_en` high in reset, so the two 6 pF sampling capacitors hung on `outp` and `outn` through their 270 ohm switches while the delay line ran. The output then settled with a 1.8 ns time constant, and a level that followed a large step was still 3 % short at the end of its 2.5 ns symbol. The pre-trim centre-pair mismatch in `benches/calibrate.sp` read -2.7 % in every mismatch sample of a shortened `signoff sim` run at tt (schematic), which was settling and not mismatch.

Fix: `cmp_en` is low in reset and rises with the load phase of the calibration, 40 ns before the first sample. The pre-trim levels are now taken with the comparator off the outputs.
