# Trim termination shorted to the centre tracks

The first LVS of the drawn core (`signoff run signoff/cuasdac_core.toml --only drc,lvs`, drawn layout) failed with d5b and d6b, the drains of two centre-pair drivers, on vrefn. The via that ties the outn-side ladder's termination to the vrefn plane was placed through the mirror transform although its position was already given for that side, so it landed on the outp side. The ladder's termination track then ran from that via across the whole centre pair to its unit, over the two lowest centre rows.

Fix: the two termination vias are placed in absolute coordinates, each in a gap between capacitor columns next to its own ladder.
