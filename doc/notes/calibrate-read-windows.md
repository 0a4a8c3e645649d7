# Read windows of the calibrate bench

With the first drawn core, extracted, the six calibrate samples at tt read the centre pair 0.28 to 0.39 % apart after calibration (`signoff sim` of `calibrate`), over the 0.3 % limit, although every search ended near code 31 or 32. A one passed through the datapath at fixed trim codes 30 to 33 (one-off deck, extracted core, tt) gave -0.364, -0.386, +0.336 and +0.305 % where held patterns (`benches/trim.sp`) step by about 0.07 % a code.

The windows read the last nanosecond before each clock edge, 1.2 to 2.2 ns after it, but the outputs switch about 0.8 ns after the clock edge. A window therefore opened 0.4 ns after the outputs switched, while the trim ladder, whose six bits all switch with tap 5, was still settling. The ladder wiring of the first drawn core made the settling slower (`core-trim-ladder-wiring.md`).

Fix: each window ends 0.2 ns before the next output transition, 1.3 to 2.3 ns after the outputs switch. The same one-off deck on the redrawn core then gives -0.102, -0.029, +0.005 and +0.077 % at codes 30 to 33, the held-pattern steps of `trim_sweep` including the small step between codes 31 and 32.
