# MIM column pitch in the drawn core

The first DRC of the drawn core (`signoff run signoff/cuasdac_core.toml --only drc,lvs`, drawn layout) found 102 KLayout m4.5ab and 19295 Magic met4.5b errors. Each cap_mim_m3_1 from the kit's generator has a metal 4 strip beside it that contacts its bottom plate (vrefn), and the metal 4 bottom plate of the cap_mim_m3_2 stacked on it (vrefp) came within 0.345 µm of that strip. Both are wider than 3 µm in places, so they need 0.4 µm. The strip cannot be left out of the generated cell, and the upper capacitor must also keep 1.34 µm to the strip of the next column (cap2m.11).

Fix: the columns are 35.4 µm apart and the upper capacitor sits 1.76 µm left of the lower one. Its plate then keeps 0.445 µm to its own column's strip and 1.385 µm to the next one. The core grew to 602 µm to hold 17 columns of six stacked pairs.
