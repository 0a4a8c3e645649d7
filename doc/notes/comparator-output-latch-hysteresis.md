# Comparator output latch hysteresis

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs. The gate capacitance of a NAND input depends on the state the latch holds, so the StrongARM saw unequal loads and favoured repeating its last decision by more than 2.4 mV at its input. A +50 µV step that followed a -20 mV step was decided as 0 in `benches/comp_decide.sp` (tt, schematic).

Fix: an inverter on each StrongARM output gives the same load in every state, and a NOR set-reset latch follows the inverters. The same bench then decides every step correctly at tt, ss_cold, ss_hot and ff_cold.
