# cuasdac datasheet

cuasdac converts a one-bit bandpass sigma-delta stream at 400 MS/s into a differential carrier at 100 MHz, or at 300 MHz in mixing mode, into a 100 ohm load. A 12-tap semi-digital FIR filter is built from voltage-mode tap cells. Each tap retimes its bit, optionally mixes it with the clock, and switches a CMOS driver between Vref+ and Vref-. The driver feeds |h| res_high_po units of 3.2 kohm to `outp` or `outn`, and negative taps swap the two sides, so each output sees 64 units in parallel (50 ohm) at every code. After reset the macro measures the weight of tap 5 against tap 6 with its own comparator and sets a 6-bit trim on tap 5.

Unless a figure says otherwise, it comes from the CI run of this design on 2026-12-20 (`.ci/run` on a fresh clone, run C), with the core drawn and extracted and every other block as a schematic (transistors with junction areas and estimated wire loads). Figures from runs outside CI name their make target or deck. Nothing here comes from the real-number model, which is not written yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 400 MHz sample clock |
| `din` | input | sigma-delta stream, changes on the falling edge of `clk` |
| `mode` | input | 0 normal (100 MHz), 1 mixing (300 MHz); obeyed once `cal_done` is high |
| `rst_n` | input | active low; calibration starts at its release |
| `cal_done` | output | high once the trim is set |
| `cal_fail` | output | high with `cal_done` when either search ended at code 0 or 63 |
| `trim[5:0]` | output | trim code, for test |
| `outp`, `outn` | output | differential carrier, 50 ohm each side |
| `vrefp`, `vrefn` | supply | 1.2 V and 0 V references |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operation

A flop of the delay line takes `din` on the rising edge of `clk`. The tap latch is transparent while `clk` is low, so every tap switches on the falling clock edge and not on its flop's clock-to-Q. In normal mode the tap passes its bit. In mixing mode a transmission-gate XNOR with the clock sends the bit in the second half of the period and its complement in the first, which moves the carrier's image at 300 MHz up to the main tone.

The static differential output is Vout = (2D - K)/(K + 2Ru/RL) (Vref+ - Vref-), where D is the number of units at Vref+ on `outp`. With RL = 100 ohm the full scale is ±0.6 V.

### Calibration

The controller runs on `clk_cal` = `clk`/8 (50 MHz), and counts edges from the release of `rst_n`. After two synchroniser cycles it connects the comparator (`cmp_en`) and loads pattern A into the delay line: taps 0 to 5 high and 6 to 11 low, so the ideal output is zero. Pattern B swaps taps 5 and 6 only, so A - B is twice the difference between the two centre weights. The pattern bit is registered once on `clkp` in the delay block, whose Q feeds flop 5 and whose Q_N feeds flop 6, so the two taps always change on the same edge.

Two successive-approximation searches run interleaved, two `clk_cal` cycles a decision. Search A samples pattern A and compares B, and search B samples B and compares A, so each decision samples the pattern that the decision before it compared. For decision n, counted from 0:

| Edge after release | What changes |
|---|---|
| 4 + 2n | strobe of decision n-1 rises |
| 4.5 + 2n | `trim` takes decision n's trial code, and `sample` rises |
| 5 + 2n | `sample` falls and the compared pattern is launched; strobe falls; decision n-1 is registered |
| 29.5 | `trim` shows search A's code |
| 30.5 | `trim` shows search B's code |
| 31.5 | `trim` takes the mean (rounded half up), `cal_done` rises with `cal_fail` |

The compared pattern is launched 20 ns before its strobe and reaches the outputs 5 to 8 ns later, and the trim changes 10 ns after a strobe, never on it. The mean of the two codes cancels the comparator's offset while neither search ends at code 0 or 63. `cal_fail` flags the case where one does. The comparator's bias and its input switches are off once `cal_done` rises, and `sce` falls half a cycle before it.

| Code | Weight added to tap 5 |
|---|---|
| 0 | about -2.2 % of h5 |
| 32 (reset) | about 0 |
| 63 | about +2.2 % of h5 |

The trim is an R-2R ladder of unit resistors on each side. It joins the output through four more units, 16 kohm in all, beside tap 5's own units, so the source impedance does not depend on the code. Each ladder bit follows tap 5's data when its code bit is 1 and the complement when it is 0.

## Performance

Run C, with the core extracted. The carrier rows need the extracted core, and here every bench that contains the core simulates its extraction. Every row at every corner is met.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 100 MHz carrier after calibration, `whole.carrier_mv` | ≥ 200 mV | 230.8 mV | 219.9 mV | 213.3 mV | 251.4 mV |
| mixing tone less carrier, `whole.mixing_delta_db` | ±4 dB | -2.11 dB | -2.21 dB | -2.16 dB | -2.09 dB |
| power in mixing mode, `whole.power_mw` | ≤ 45 mW at tt | 29.9 mW | 24.8 mW | 25.6 mW | 35.0 mW |
| of which from vdd, `whole.power_vdd_mw` | | 13.4 mW | 10.3 mW | 11.0 mW | 16.2 mW |
| of which from Vref+, `whole.power_vrefp_mw` | | 16.5 mW | 14.5 mW | 14.6 mW | 18.8 mW |
| calibration time, `whole.cal_time_ns` | ≤ 1000 ns | 620.0 ns | 620.9 ns | 620.7 ns | 619.6 ns |
| search codes and final code (no mismatch) | | 31, 31, 31 | 31, 31, 31 | 31, 31, 31 | 31, 31, 31 |
| `whole.cal_fail` | 0 | 0 | 0 | 0 | 0 |
| edges with taps 5 and 6 equal under the pattern, `whole.pair_equal_edges` | 0 | 0 of 223 | 0 of 223 | 0 of 223 | 0 of 223 |
| compared pattern at the drivers to strobe, `whole.arrival_to_strobe_ns` | ≥ 10 ns | 14.6 ns | 15.2 ns | 15.2 ns | 14.5 ns |
| static level deviation, `levels.inl_pct` | ≤ 0.3 %FS | 0.182 %FS | 0.153 %FS | 0.143 %FS | 0.237 %FS |
| trim step from code 31 to 32, `trim.middle_step_uv` | > 0 | 71.7 µV | 60.8 µV | 64.3 µV | 79.4 µV |
| carrier, schematic datapath on the extracted core, `core.carrier_mv` | ≥ 200 mV | 230.4 mV | 219.7 mV | 213.2 mV | 250.5 mV |

Vref- is 0 V, so it delivers no power. The controller's own power is not in these figures, because it runs in `d_cosim`. The static-level deviation at ff_cold agrees with the network solve of `tools/coefficients.py` (0.254 %FS with 0.03 ohm rails and ideal switches).

The deepest dip of the core's reference below its mean (`whole.reference_dip_normal_mv` and `whole.reference_dip_mixing_mv`, Vref+ less Vref- at the core over each 64-symbol window) is 7.7 and 6.6 mV at tt, 5.1 and 4.4 mV at ss_cold, 6.6 and 5.9 mV at ss_hot and 8.8 and 7.5 mV at ff_cold. The decoupling takes out the edge dips, which reach 54.7 and 61.3 mV without it (a one-off `signoff sim` of `whole` at tt on the schematic core, with the capacitors removed) against 4.95 and 4.15 mV with it on the same schematic core. What remains follows the code through the two 1 ohm feeds, and the extracted core adds the charge that its driver wiring couples into the rails at each edge.

### Calibration over mismatch

The six fixed-seed mismatch samples at tt (`calibrate`, run C). Each level is read in the last nanosecond of an output symbol as a single one passes through the delay line, once in reset (trim at 32) and once after `cal_done`.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| before trim (code 32) | 0.176 % | 0.101 % | -0.147 % | -0.136 % | 0.130 % | 0.166 % |
| search codes A, B | 27, 30 | 38, 22 | 35, 31 | 37, 30 | 31, 28 | 28, 30 |
| final code | 29 | 30 | 33 | 34 | 30 | 29 |
| after calibration | -0.014 % | -0.022 % | -0.063 % | 0.008 % | 0.004 % | -0.023 % |

`pair_mismatch_pct` is at most 0.063 %, within both the specification's 0.3 % and the project's 0.1 %, and every sample starts above 0.1 %, so a calibration that did nothing would fail the project's row in all six. No search ended at code 0 or 63. The merged drivers of the simulated core take one mismatch draw per driver, sized for one finger, as the schematic's `m` does, so the driver part of these pre-trim figures is larger than a drawn driver of many fingers would give.

## Drawn core

`layout/cuasdac_core.tcl` draws the core with the kit's device generators (`make layout`). The unit array is one row of 176 columns between dummy rows, all inside a guard ring, with the taps placed as a common centroid: taps 5 and 6 interleave about the centre line, each pair k and 11-k is mirrored about it, and the two sides of each tap alternate unit by unit. Each tap's drivers sit under its own units, the two R-2R trim ladders and their twelve bit cells sit beside tap 5, and 102 stacked pairs of 30 µm MIM capacitors (0.37 nF at tt) cover the array and drivers.

![Drawn core](core_layout.png)

The picture is drawn by `tools/plot_layout.py` from the GDS that `make layout` writes.

| Figure | Value | Source |
|---|---|---|
| size | 602 × 205.2 µm (123,530 µm²) | `cuasdac_core.area_um2`, run C |
| DRC (KLayout deck and Magic) | no error | run C |
| LVS | match, 368 devices and 36 ports | run C |
| wiring capacitance | 27 pF, most of it on the reference rails | `pex`, signoff's extraction |
| Vref+ rail, pin to driver sources | 11.4 mohm | `core.rail_vrefp_mohm`, run C |
| Vref- rail, pin to driver sources | 10.8 mohm | `core.rail_vrefn_mohm`, run C |
| planted fault (a via row from the pfet sources to Vref+ left out) | caught by LVS | run C |

The extraction keeps capacitance only, so the rails' resistance, computed from the drawn metal by `tools/rails.py`, is put back beside the core in `cells/cuasdac.spice` and in the benches that use the core alone. The benches simulate signoff's extraction with the fingers of each transistor merged into one device (`make extracted`, `tools/merge_fingers.py`), which signoff checks against the schematic before each run. In one-off runs of the `core` bench at tt on the extracted core, that took its analysis time from 395 to 213 s with the same carrier.

## Runs outside CI

These runs are make targets, each run once on this design after run C, with the drawn core extracted where the bench contains it.

### Crossed corners

`make crossed` runs each block's shortest bench at the crossings that the supply and temperature ranges allow (`corners/crossed.toml`): slow transistors at -40 C and 1.98 V, fast transistors at 85 C and 1.62 V, and slow transistors with low resistors and capacitors at 1.62 V against fast transistors with high ones at 1.98 V, each at -40 and 85 C. The first two keep the resistor and capacitor corners of their process. The divider and delay line are covered by the `core` bench's datapath and by `clkdiv`.

| Figure | ss, -40 C, 1.98 V | ff, 85 C, 1.62 V | ss, low RC, -40 C | ss, low RC, 85 C | ff, high RC, -40 C | ff, high RC, 85 C |
|---|---|---|---|---|---|---|
| `core.carrier_mv` (≥ 200 mV) | 219.0 | 244.1 | 251.8 | 245.3 | 218.7 | 212.0 |
| `levels.inl_pct` (≤ 0.3 %FS) | 0.154 | 0.216 | 0.221 | 0.216 | 0.158 | 0.143 |
| `trim.middle_step_uv` (> 0) | 64.2 | 67.7 | 49.4 | 57.6 | 79.6 | 73.3 |
| `trim.span_pct` | ±2.26 | ±2.25 | ±2.30 | ±2.26 | ±2.23 | ±2.23 |
| `clkbuf.skew_ps` | 4.9 | 9.8 | 13.8 | 12.7 | 5.8 | 8.6 |
| `clkdiv.period_ns`, delay from `clk` | 20, 1.16 ns | 20, 1.10 ns | 20, 1.86 ns | 20, 1.76 ns | 20, 0.79 ns | 20, 0.83 ns |
| `comp_decide`: wrong decisions, delay | 0, 0.39 ns | 0, 0.45 ns | 0, 0.71 ns | 0, 0.64 ns | 0, 0.29 ns | 0, 0.32 ns |

The first run of `make crossed` found the trim ladder's step from code 31 to 32 at -4.3 µV at slow transistors with low resistors, -40 C, so the ladder was not monotonic there (`doc/notes/trim-middle-step-crossed-corner.md`). The bit driver pfets were doubled, and the table above is from the run after that change. Every other figure met its row in both runs.

### Trim ladder

`make trim-sweep` holds patterns A and B at each of the 64 codes:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| mean step (A - B) | 116.1 µV | 111.1 µV | 107.1 µV | 126.6 µV |
| smallest step, between codes 31 and 32 | 71.7 µV | 60.8 µV | 64.3 µV | 79.4 µV |
| differential non-linearity | -0.38 to +0.03 LSB | -0.45 to +0.03 LSB | -0.40 to +0.03 LSB | -0.37 to +0.03 LSB |
| monotonic | yes | yes | yes | yes |

The span is ±2.25 % of h5 at tt (`trim.span_pct`, run C). The middle step is the smallest, because every bit changes sides there and the bit drivers' pfet and nfet still differ in resistance.

### Mismatch

`make mismatch` draws 200 mismatch samples of the taps and the extracted core at tt and reads the centre pair from held patterns A, B and C at code 32 (`pair_draw`): -0.116 to +0.104 %, sigma 0.042 %, so 0.13 % at 3 sigma against the ±2.2 % trim range. The six `calibrate` samples of run C read 0.10 to 0.18 % before trim. Those readings come from a running stream through the whole macro, and the difference from the held-pattern draw has not been separated further.

`make comparator` runs 30 offset samples of the comparator's schematic alone (`comp_offset`, a bisection of the input step that flips the decision) at three corners:

| Figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| offset range over 30 samples | -0.99 to +1.24 mV | -0.80 to +1.16 mV | -0.73 to +1.22 mV |
| sigma | 0.51 mV | 0.47 mV | 0.47 mV |

Three sigma is 1.4 to 1.5 mV, about 13 trim steps at the comparator input, so each search's code can sit up to 13 codes from the balance, and the mean of the two cancels it. The trim range is 32 codes either way, so a search reaches code 0 or 63 only for a pair mismatch and an offset that together exceed it.

### Comparator

`make comparator` also runs the comparator's decision, noise and step-response decks. The comparator is not drawn yet, so its figures are from its schematic. The noise is an estimate from `.noise` of the preamp plus kT/C of the sampling capacitors, because ngspice has no periodic noise analysis and its devices are silent in a transient.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| decision delay for a 50 µV step (`comp_decide`) | 0.42 ns | 0.70 ns | 0.63 ns | 0.29 ns |
| supply current while sampling | 410 µA | 307 µA | 305 µA | 554 µA |
| input noise, estimate (`comp_noise`) | 85 µV rms | 69 µV rms | 98 µV rms | 72 µV rms |
| share of a step at the latch input 10 ns after it arrives (`comp_settle`) | 96.5 % | 93.8 % | 93.2 % | 98.4 % |
| the same 12 ns after it arrives | 98.3 % | 96.8 % | 96.4 % | 99.3 % |

In the calibration loop the compared pattern reaches tap 5's drivers 14.5 to 15.2 ns before the strobe (`whole.arrival_to_strobe_ns`, run C), so more than 96 % of each step is at the latch when it decides.

### Clock buffer

`clkbuf` loads `clkp` with 200 fF and `clkn` with 120 fF, their gate fan-out (`signoff sim` at each corner, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| skew between clkp and clkn | 7.8 ps | 14.1 ps | 12.7 ps | 5.8 ps |
| delay from clk to clkp | 242 ps | 343 ps | 329 ps | 182 ps |

## Simulation cost

Every ngspice run uses one thread. The table gives ngspice's own analysis time from each log of run C, where up to eight runs of `signoff/cuasdac.toml` and the runs of `signoff/cuasdac_core.toml` shared the eight cores, so each is longer than the same run alone.

| Bench | Length | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `whole` | reset, calibration, 16 + 64 + 64 symbols | 1514 s | 1493 s | 1402 s | 1840 s |
| `calibrate`, six samples at tt | reset, calibration, two ones | 978, 967, 988, 917, 803 and 766 s | | | |
| `levels` | 65 operating points | 37 s | 35 s | 40 s | 179 s |
| `trim` | 12 operating points | 2 s | 3 s | 3 s | 44 s |
| `core` | 16 + 64 symbols | 372 s | 372 s | 354 s | 436 s |

The total is 13,546 s, 226 CPU minutes, above the 200 CPU minutes that the project aims at. The whole CI run took 2002 s (33.4 minutes) on 8 cores, within the 35 minutes allowed. Of the cost, `whole` and `calibrate` take 86 %. On a 2-core machine the same work would take about two hours.

## Plots

The spectrum is of `outp - outn` over the 64 normal-mode symbols after calibration in the `whole` run at tt of run C, drawn by `tools/plot_spectrum.py`.

![Spectrum of the whole macro after calibration at tt](whole_spectrum.png)

The static-level deviations are those of the `levels` runs of run C at the four corners, drawn by `tools/plot_levels.py`.

![Static level deviation](levels.png)

## Open items

`signoff/pending` lists every figure that is not met and every part that is not built yet: the real-number model and its rows (`im3`, `agreement`, `sndr`, `stopband`), the controller's OpenROAD flow, and the two circuit faults. The simulation cost of CI is above its 200 CPU-minute aim.
