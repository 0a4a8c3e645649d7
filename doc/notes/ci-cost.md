# Cost of a CI run

Run E (`.ci/run` on a fresh clone of commit bc91d17) took 34.6 minutes on 8 cores and 237 CPU minutes of ngspice analysis, against 35 minutes and 200 CPU minutes. Run D, the same benches on the same machine an hour earlier (commit c1ea51c), took 44.6 minutes and 288 CPU minutes, so the same work varies by a fifth between runs. Run C, before the model, the agreement and the flow were added, took 33.4 minutes and 226 CPU minutes. `whole` (four corners) and `calibrate` (six samples) are 79 % of the analysis time. They simulate every block on transistors with a 400 MHz clock for about 1 µs, because calibration alone takes 620 ns, and the ten runs of 700 to 2200 s each on eight workers set the wall time.

Trials, each on the benches named, with what it gave:

| Trial | Result | Kept |
|---|---|---|
| `set xtrtol=7` in every run, against the trtol of 1 that an XSPICE instance forces | half the time points of `whole` | yes |
| `.options bypass=1` | a third less time in the datapath, but the comparator missed microvolt steps and the calibration ended 0.24 and 0.50 % off (`bypass-blinds-the-comparator.md`) | in the core-only decks |
| 200 ps step limit in `whole` | adopted in an earlier landing | yes |
| fingers merged in the extracted core (`tools/merge_fingers.py`) | `core` at tt from 395 to 213 s | yes |
| 200 ps step limit in the agreement's `core` deck, one run at tt | 170.1 s against 175.4 s, the carrier unchanged (230.42 mV) | no, too little |
| the wiring resistance of `outp`, `outn`, Vref+ and Vref- reduced by a dense Kron reduction (66 nodes and 2145 resistors a side for the outputs) | `core` at tt 379 s and `pair_edges` 26 to 38 s, against 158 to 248 s and 7.4 to 11 s on the capacitance-only netlist of the same core | no |
| the same reduced by sparse star-mesh elimination, which never adds resistors (180 a side for the outputs), and parallel capacitors merged | `core` 1.05 to 1.07 times the capacitance-only run beside it, `pair_edges` 8.6 to 9.2 s | yes |
| KLU in `levels` | an operating point of the full resistance extraction at ff_cold in about 25 s against 9 minutes, and `core_levels` at tt 0.16939 against 0.16934 %FS with the default solver | yes |
| `set xtrtol=14` in `whole` and `calibrate` (`signoff sim` of a copy of the configuration, tt samples) | 18,300 to 19,700 time points in `calibrate` against 21,500 to 22,800 in run D, the same analysis time (1040 to 1122 s), and the centre pair after calibration moved by up to 0.07 percentage points (sample 4: 0.075 against 0.008 %) | no |

The remaining ways to cut the cost change the design or the plan: a faster calibration clock, which the divide-by-8 sets, or a shorter `whole` bench. The CPU figure stands in `signoff/pending` as `ci_cpu_minutes`. The wall time met its limit in run E, with no margin, and missed it in runs G (40.3 minutes, 259 CPU minutes) and H (68.0 minutes, 428.7 CPU minutes). Run H ran the same netlists as run G, with the same figures and, in `calibrate` sample 1, 21,587 time points, yet each run took 1.2 to 2.8 times its run G analysis time, so the same work can vary by far more than a fifth between machines of this kind; the datasheet's cost section gives both runs.
