# Transient cost of the co-simulated controller

In plain ngspice runs of the whole macro at tt (schematic), the benches that carry the controller in `d_cosim` ran at about 3.5 s a nanosecond of circuit time, twice the datapath alone. Over the first 30 ns, with the controller held in reset and no digital event at all, the deck took 2356 time points with the controller and 1109 without it. Replacing the controller with one `d_buffer` gave the same count, so the first reading of this note blamed the event-driven instances themselves.

The cause is a setting, not the events. Whenever the circuit holds an XSPICE (`A`) instance, ngspice 45 sets `trtol` to 1 and prints "Reducing trtol to 1 for xspice 'A' devices" in its log. The truncation-error tolerance then allows half the step, and `.options trtol` in the deck cannot undo it.

Fix: every run sets the front-end variable `xtrtol=7` through `[spice] init` in `signoff/cuasdac.toml`, which removes the override. On the `whole` deck of the first landing at tt (`signoff sim`, schematic, three runs sharing the machine), the time points fell from 44091 to 25120 with `xtrtol` and device bypass together. On `calibrate` at tt with `xtrtol` alone, two mismatch samples took 808 and 856 s against 1416 and 1429 s, gave the same search codes and final codes (33, 33, 33 and 27, 32, 30), and moved `pair_mismatch_pct` from 0.0333 to 0.0346 % and from 0.0032 to 0.0031 %, about 2 µV at the outputs. Device bypass is not used in these benches (`bypass-blinds-the-comparator.md`).
