# Clock buffer skew

The first complement chain used a transmission gate in place of a fourth inverter. The gate loaded its driver and added more delay than an inverter, so clkn lagged clkp by 24 to 108 ps over the four corners (`benches/clkbuf.sp`, schematic). A wider gate made it worse.

The complement chain then became three inverters with a higher taper (1, 4 and a 27/10 µm last stage) against a 21/10.5 µm last stage in the true chain. With clkn loaded by 170 fF, the skew was 18 ps on the falling edge at ss_cold. That load was too high, because clkn drives only the latches and mode gates of the 12 taps (about 120 fF). With 120 fF, the same buffer gave 25 ps on the rising edge at ss_cold (`signoff sim` of `clkbuf`, schematic), where clkn fell early.

The cause is the odd and even chain lengths, whose edges weigh the pfet and nfet differently at ss_cold, and the cross-coupled pairs made it worse by pulling each output towards the other chain's timing. Pairs of 6.5/3.2 µm gave 33 ps at ss_cold, 4/2 µm 25 ps, 2/1 µm 18 ps.

Fix: the cross-coupled pairs on the outputs are 1/0.5 µm. The skew is 14.1 ps at ss_cold, 7.8 ps at tt, 12.7 ps at ss_hot and 5.8 ps at ff_cold, all under the 15 ps target (`signoff sim` of `clkbuf` at each corner, schematic, 120 fF on clkn).
