# Device bypass blinds the comparator

With `.options bypass=1` in every run, the calibration of two mismatch samples at tt (`signoff sim` of `calibrate`, schematic) ended with the centre pair 0.24 % and 0.50 % apart, against 0.035 % and 0.003 % without it, and the search codes moved by up to 16 codes (48 against 32). A step of 1 mV at the comparator input gave 25 mV at the latch input with ±4 mV of wander in `benches/comp_settle.sp` at tt, against a clean 46.7 mV without bypass.

Bypass skips the evaluation of a device whose terminal voltages moved by less than the tolerances, so the preamp stops following changes of a few microvolts, which is the size of one trim step.

Fix: bypass is not set for the benches that contain the comparator (`whole`, `calibrate` and the comparator decks). Only `xtrtol=7` is set for every run.
