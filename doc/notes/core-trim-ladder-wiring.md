# Trim ladder wiring in the drawn core

A one passed through the datapath at fixed trim codes 30 to 33 (one-off deck on the extracted core, tt) gave tap 5 less tap 6 of -0.364, -0.386, +0.336 and +0.305 % of the tap weight, read 1.2 to 2.2 ns after the symbol edge. The schematic core gives -0.125, -0.063, +0.049 and +0.110 %. The calibration compares held patterns, so it cannot see the difference.

In the first drawn core the ladder nodes n0, n2 and n4 of each side met through drops to 6.4 µm channel tracks below the array and carried 38 fF of wiring each, and the ladder settled slowly. The gate lines g5a and g5b carried 214 and 213 fF against 69 and 65 fF on g6a and g6b, because they also run to the twelve trim bit cells.

Fix: each ladder takes 14 columns of the active row next to tap 5 and 9 units of the lower dummy row below them. Every inner node is a strap between neighbouring heads or a join between the two rows, with 3.0 to 4.7 fF of wiring, and the termination reaches vrefn through a via 2 between two MIM rows. The bit cells sit 8 µm closer to the centre, and static lines separate the two gate lines of a tap and the switching verticals of a bit cell, which brings g5a and g5b to 197 and 194 fF. The same run then gives -0.214, -0.205, +0.181 and +0.187 %.

The step from code 31 to 32 is still 0.39 % against 0.11 % in the schematic. The trim bit drivers switch 0.25 to 0.28 ns later than in the schematic, at the start of the read window, and with the wiring of the bit cells' sel, selb and gate nodes removed from the netlist the step is 0.26 %.

That remaining step belongs to the read window and not to the core. With windows that end 0.2 ns before the next output transition (`calibrate-read-windows.md`), the redrawn core gives -0.102, -0.029, +0.005 and +0.077 %, the steps of held patterns.

When the bit drivers went to four pfet fingers, a drain strap up to 1 µm from a column boundary left a metal 2 notch of 0.03 µm beside the through of its own d node (met2.2), so each bit driver now takes a single strap within 0.3 µm of a boundary, where it merges with that through.
