# Reference rails of the drawn core

The first drawn core fed the drivers' sources from a 1.9 µm metal 3 strip of Vref+ and from the metal 4 columns of the MIM array above it, whose 1.9 µm gaps are crossed only by a 1.1 µm metal 4 strip. Vref- used a 34 µm metal 3 rail under the nfets. `tools/rails.py` gave 11.4 and 10.8 mohm, because it never used a rail's length. `tools/wires.py figures` on Magic's resistance extraction gives the resistance that the tap drivers share, the mean transfer resistance between their sources with the pin held: 297 mohm on Vref+ and 87 mohm on Vref-, against the plan's 30 mohm.

Attempts, each from `tools/wires.py figures` on Magic's resistance extraction of the drawn core (one-off extractions during this work; the third attempt is the layout of commit 9478159 and CI run G):

| Layout | Vref+ | Vref- |
|---|---|---|
| first drawn core | 297 mohm | 87 mohm |
| metal 4 crossings widened from 1.1 to 3.6 µm between the two lowest MIM rows, output straps drawn, MIM columns cut by the straps | 1677 mohm | 87 mohm |
| lowest MIM row given up: Vref+ on metal 4 and 5 over the whole driver band (38 and 34 µm tall), Vref- on one metal 3 sheet from the nfet sources up to the output straps, the pfet sources passing through it on islands | 68.3 mohm | 37.5 mohm |
| the same with both pins drawn 62 µm wide at the bottom edge | 73.8 mohm | 42.8 mohm |

Widening the Vref+ metal 3 strip itself between the two lowest MIM rows failed DRC first (capm.2b_a: metal 3 must keep 1.2 µm from a MIM bottom plate), so only its metal 4 crossing was widened. The second attempt cut the metal 4 columns at the output straps, which left the upper MIM rows on the metal 5 strips, and its Vref+ figure rose. It was not looked into further, because the third attempt replaced the whole rail. Magic's extraction takes each pin as one point at its label, so the wide pins only moved that point away from the drivers, and the third attempt's pins were kept.

The rails are at 68.3 and 37.5 mohm, still above 30 mohm, and the two project rows stand in `signoff/pending` with these figures. What is left is mostly the spreading from the pin point into the straps and the 300 µm from the centre to the outer drivers. The figures reach the benches through the reduced netlist, and the model adds them to the 1 ohm feeds, so `levels`, `whole` and `model.im3_dbc` carry the rails as drawn.
