# Well taps of the driver band

The first DRC of the drawn core (`signoff run signoff/cuasdac_core.toml --only drc,lvs`, drawn layout) found 576 Magic LU.3 marks along the lower edge of every driver pfet and 96 diff/tap.10 marks in the trim bits. The 14 µm pfet fingers had their only n-tap above them, so the lower diffusion edge was 15.1 µm from the tap contacts, just over the 15 µm latch-up limit. The vdd well of each trim bit's logic reached 0.15 µm past its tap, against 0.18 µm.

Fix: a second n-tap strip runs under the pfets of every vrefp well, joined to the upper one through the well, and the logic tap was narrowed to leave 0.25 µm of well on each side.
