# Time step collapse in a calibrate sample

Mismatch sample 6 of `calibrate` at tt, with the drawn core, stopped at 373.5 ns with "Timestep too small; time = 3.735e-07, timestep = 6.25e-23" (`signoff sim` of `calibrate`, six samples), so the sample gave no figure. The five other samples finished. The clock source has a breakpoint at 373.5 ns, and the step of 6e-23 s shows a second breakpoint or event almost on top of it.

The first attempt drove the static `mode` and `rst_n` pins through 100 ohm with 10 fF of pin capacitance, as a logic driver would, in place of 1 ohm into a bare gate. The sample then passed in a plain rerun of its deck, but with the redrawn core it stopped again at 373.5 ns, now naming a bridge output.

Fix: `whole` and `calibrate` set `minbreak=1e-12`, which merges breakpoints less than 1 ps apart. Sample 6 then ran through 373.5 ns to the end in a plain rerun of its deck. The logic-driver pins stay, because they are the truer load.
