# Clock buffer skew

The first complement chain used a transmission gate in place of a fourth inverter. The gate loaded its driver and added more delay than an inverter, so clkn lagged clkp by 24 to 108 ps over the four corners (`benches/clkbuf.sp`, schematic). A wider gate made it worse.

Fix: the complement chain is three inverters with a higher taper (1, 4 and a 28/10 µm last stage) and the true chain's last stage is 21/10.5 µm. In `signoff sim` of `clkbuf` at each corner (schematic), the skew is 4 ps at tt, 6 ps at ff_cold and 7 ps at ss_hot, but 18 ps on the falling edge at ss_cold, against a 15 ps target. The residue at ss_cold comes from the odd and even number of stages, whose rising and falling edges weigh the pfet and nfet differently at that corner. Three attempts are recorded above (transmission gate, inverter taper, stronger cross-coupling), and the figure stays in `signoff/pending` until a matched-stage buffer is tried.
