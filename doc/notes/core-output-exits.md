# Output exits of the drawn core

The first drawn core took each output out of the array through a 0.4 µm strip of metal 2, 172 squares for `outp` and 184 for `outn`, from one point of a 4.4 µm metal 1 lane that ran the width of the array. The capacitance-only extraction ties every terminal of a net to one node, so no bench saw that wiring. `tools/wires.py figures` on Magic's resistance extraction of that core (signoff's `parasitics = "rc"`) gives 22.6 and 24.1 ohm in series with the two 50 ohm outputs with equal unit currents, and `core` on the reduced netlist of that core gives 186.9 mV at tt (one-off run of the first version of `tools/wires.py`) against 200 mV (186.2 mV on the full resistance extraction, 230.4 mV on the capacitance-only netlist).

Fix: the MIM row over the active units was moved to the top of the core, which leaves a band over the active row free for two straps of metal 3 and 4, 13.1 µm (`outp`) and 14.0 µm (`outn`) tall and 586 µm long. Every unit reaches its strap through its own via stack from its upper head, so no lane carries the current of other units. The outputs leave at the top through the centre MIM column, which is left out: `outn` rises on metal 3 and 4, 16.5 µm wide, and `outp` crosses the `outn` strap on metal 5, 15.6 µm wide. Magic's resistance extraction of the redrawn core gives 0.646 ohm (`outp`) and 0.612 ohm (`outn`) with equal unit currents (`core.output_outp_ohm` and `core.output_outn_ohm` in CI run G, extracted), inside the 1 ohm of the plan.

The straps first came 0.9 µm from the MIM plates of the row above them, against the 1.34 µm that capm.11 and cap2m.11 ask of unrelated metal 3 and 4, and the `outn` exit came 0.885 µm from the next column's upper plate. The `outn` strap now ends at 138.8 µm and its exit 1.39 µm from that plate.
