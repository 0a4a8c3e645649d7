# Time step collapse in a calibrate sample

Mismatch sample 6 of `calibrate` at tt, with the drawn core, stopped at 373.5 ns with "Timestep too small ... trouble with node vmode#branch" (`signoff sim` of `calibrate`, six samples), so the sample gave no figure. The five other samples finished.

The `mode` and `rst_n` pins were driven through 1 ohm into a single buffer gate, a node with a time constant of a few femtoseconds, and the step control failed there while the clock edge at 373.5 ns was being solved. A logic driver and a pin do not look like that.

Fix: both static control pins are driven through 100 ohm with 10 fF of pin and wire capacitance in `whole` and `calibrate`. The same sample then ran to the end (pre-trim 0.234 %, final code 32, in a plain ngspice rerun of that sample's deck).
