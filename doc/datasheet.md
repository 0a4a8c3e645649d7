# cuasdac datasheet

cuasdac converts a one-bit bandpass sigma-delta stream at 400 MS/s into a differential carrier at 100 MHz, or at 300 MHz in mixing mode, into a 100 ohm load. A 12-tap semi-digital FIR filter is built from voltage-mode tap cells. Each tap retimes its bit, optionally mixes it with the clock, and switches a CMOS driver between Vref+ and Vref-. The driver feeds |h| res_high_po units of 3.2 kohm to `outp` or `outn`, and negative taps swap the two sides. Each output therefore sees 64 units in parallel (50 ohm) at every code. After reset the macro measures the weight of tap 5 against tap 6 with its own comparator and sets a 6-bit trim on tap 5.

Unless a figure says otherwise, it is from the schematic (transistors with junction areas and estimated wire loads, no layout) in the full `signoff run signoff/cuasdac.toml` that `.ci/run` made on a fresh clone of this design on 2026-12-19 (run 2). An earlier full run of the same circuits (run 1, stopped after 64 minutes) gave the same figures wherever both ran. The core is not drawn yet, so no figure here is from an extracted layout, and nothing here is from the model, which is not written yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 400 MHz sample clock |
| `din` | input | sigma-delta stream, changes on the falling edge of `clk` |
| `mode` | input | 0 normal (100 MHz), 1 mixing (300 MHz); held at 0 until `cal_done` |
| `rst_n` | input | active low; calibration starts at its release |
| `cal_done` | output | high once the trim is set |
| `trim[5:0]` | output | trim code, for test |
| `outp`, `outn` | output | differential carrier, 50 ohm each side |
| `vrefp`, `vrefn` | supply | 1.2 V and 0 V references |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operation

A flop of the delay line takes `din` on the rising edge of `clk`. The tap latch is transparent while `clk` is low, so every tap switches on the falling clock edge and not on its flop's clock-to-Q. In normal mode the tap passes its bit. In mixing mode a transmission-gate XNOR with the clock sends the bit in the second half of the period and its complement in the first, which moves the carrier's image at 300 MHz up to the main tone. The two gates that select the mode run on `clkp` and `clkn` one gate after the clock buffer, about the delay of the latch, so the mux switches with the latch output.

The static differential output is Vout = (2D - K)/(K + 2Ru/RL) (Vref+ - Vref-), where D is the number of units at Vref+ on `outp`. With RL = 100 ohm the full scale is ±0.6 V.

### Calibration

The controller runs on `clk_cal` = `clk`/8 (50 MHz). After `rst_n` rises it waits two cycles in a synchroniser, connects the comparator (`cmp_en`) and holds the delay line in pattern A (taps 0 to 5 high, 6 to 11 low) for two cycles. Pattern B swaps taps 5 and 6 only, so A - B is twice the difference between the two centre weights. Each decision takes two cycles: the comparator's capacitors sample one pattern, the other pattern is loaded, and the StrongARM latch is strobed in the middle of the second cycle. Six decisions with A sampled first give code c1, six with B sampled first give c2, and the trim takes (c1 + c2 + 1)/2, which cancels the comparator's offset. `cal_done` rises on the 31st `clk_cal` edge after release.

| Code | Weight added to tap 5 |
|---|---|
| 0 | about -2.2 % of h5 |
| 32 (reset) | about 0 |
| 63 | about +2.2 % of h5 |

The trim is an R-2R ladder of unit resistors on each side. It joins the output through four more units, 16 kohm in all, beside tap 5's own units, so the source impedance does not depend on the code. Each ladder bit follows tap 5's data when its code bit is 1 and the complement when it is 0.

## Performance

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 100 MHz carrier, `transmit.carrier_mv` | ≥ 200 mV (extracted) | 232.5 mV | 221.3 mV | 214.8 mV | 252.6 mV |
| mixing tone less carrier, `transmit.mixing_delta_db` | ±4 dB (extracted) | -1.95 dB | -2.01 dB | -1.98 dB | -1.93 dB |
| power in mixing mode, `transmit.power_mw` | ≤ 45 mW at tt | 26.7 mW | 22.1 mW | 22.8 mW | 31.4 mW |
| of which from vdd, `transmit.power_vdd_mw` | | 11.9 mW | 9.1 mW | 9.8 mW | 14.3 mW |
| of which from Vref+, `transmit.power_vrefp_mw` | | 14.8 mW | 13.1 mW | 13.0 mW | 17.1 mW |
| static level deviation, `levels.inl_pct` | ≤ 0.3 %FS | 0.183 %FS | 0.155 %FS | 0.144 %FS | 0.240 %FS |
| carrier after calibration, `whole.carrier_mv` | ≥ 200 mV | 231.1 mV | 220.5 mV | 213.9 mV | 250.8 mV |
| calibration time, `whole.cal_time_ns` | ≤ 1000 ns | 609.9 ns | 610.7 ns | 610.6 ns | 609.6 ns |

Vref- is 0 V, so it delivers no power (`power_vrefn_mw` is 0). The carrier and the mixing tone are held to their limits on the schematic here. The specification asks for them on the extracted core, which is not drawn yet. The static-level deviation at ff_cold agrees with the network solve of `tools/coefficients.py` (0.254 %FS with 0.03 ohm rails and ideal switches), and its shape is the cubic of the reference drop through the two 1 ohm feeds.

The centre-pair mismatch after calibration, in the six fixed-seed mismatch samples at tt (`calibrate`):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| before trim (code 32) | -0.026 % | 0.180 % | -0.076 % | 0.175 % | -0.062 % | 0.136 % |
| search codes c1, c2 | 33, 33 | 27, 32 | 34, 33 | 25, 31 | 43, 23 | 29, 32 |
| after calibration, `pair_mismatch_pct` | 0.033 % | 0.003 % | 0.047 % | 0.001 % | 0.006 % | 0.017 % |

No search ended at code 0 or 63, so the mean cancelled the comparator's offset in every sample (the limit is 0.3 %). The levels are taken from a single one passing through the delay line, with the comparator off the outputs, once in reset and once after `cal_done`.

The `trim` bench holds patterns A and B at codes 0, 31, 32 and 63 (DR3):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tap 5 weight (pattern A less pattern C) | 162.8 mV | 154.4 mV | 150.3 mV | 177.0 mV |
| mean step a code (A - B) | 115.8 µV | 110.7 µV | 106.9 µV | 126.2 µV |
| step from code 31 to 32 | 50.3 µV | 28.2 µV | 47.4 µV | 48.3 µV |
| trim span, in % of h5 | ±2.24 % | ±2.26 % | ±2.24 % | ±2.25 % |

The step at the ladder's middle code is about half a mean step, because the pfet and nfet bit drivers differ in resistance. The ladder stays monotonic, and the residue after calibration is within one step.

The clock buffer's skew between the 50 % crossings of clkp and clkn (`clkbuf`, loaded with 200 fF and 170 fF, `signoff sim` at each corner):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| clkp rising against clkn falling | -2.8 ps | 14.7 ps | -7.1 ps | 3.6 ps |
| clkp falling against clkn rising | -4.1 ps | -18.0 ps | -2.3 ps | -6.3 ps |
| delay from clk to clkp | 252 ps | 358 ps | 339 ps | 189 ps |

The falling-edge skew at ss_cold misses its 15 ps target (`doc/notes/clock-buffer-skew.md`).

### Simulation cost

The ngspice runs use one thread each. The wall times of run 1, with eight runs sharing eight cores, stand in for CPU time (DR1). Run 1 was stopped before `whole` finished at ff_cold, so that figure is from run 2.

| Bench | Length | ss_cold | tt | ff_cold |
|---|---|---|---|---|
| `levels` | 65 operating points | 1 min 49 s | 1 min 53 s | 11 min 5 s |
| `transmit` | 16 + 128 + 128 symbols | 20 min 27 s | 21 min 57 s | 36 min 19 s |
| `whole` | reset, calibration, 16 + 64 symbols | 49 min 33 s | 50 min 8 s | 54 min 22 s (run 2) |
| `calibrate` | reset, calibration, 24 symbols, per sample | not run at this corner | 38 min 52 s and 40 min 4 s | not run at this corner |

`whole` and `calibrate` take twice the time of the datapath alone for their length, because ngspice 45 halves its time step whenever an event-driven XSPICE instance is in the circuit (`doc/notes/xspice-time-steps.md`). The full CI run (run 2) took 87 minutes on eight cores, within the 120 minute limit but above the 30 minute aim.

## Comparator

The comparator samples `outp - outn` on two 6 pF cap_mim_m3_1 capacitors, amplifies the change through a two-stage resistor-loaded preamp and decides with a StrongARM latch and a NOR set-reset latch. Its tail current comes from a poly resistor into a diode-connected nfet. These figures come from plain ngspice runs of `benches/comp_decide.sp`, `benches/comp_noise.sp` and `benches/comp_offset.sp` (schematic), as `make comparator` runs them.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| decision delay for a 50 µV step | 0.42 ns | 0.70 ns | 0.63 ns | 0.29 ns |
| supply current | 418 µA | 355 µA | 349 µA | 488 µA |
| input noise, `.noise` of the preamp plus kT/C (estimate) | 84 µV rms | | 104 µV rms | |

The input-referred offset over 30 mismatch seeds at tt is -0.12 mV mean and 0.37 mV sigma (1.11 mV at 3 sigma), against 1.7 mV allowed for 1 % of h5. A trim step is about 116 µV at the comparator input. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. Noise slower than one calibration acts as offset and cancels in the mean of the two searches.

## Plots

The spectrum is of `outp - outn` over the 64 symbols after calibration in the `whole` run at tt of run 2, drawn by `tools/plot_spectrum.py`. The 100 MHz carrier is 231 mV peak, and the shaped noise rises on either side of the filter's passband.

![Spectrum of the whole macro after calibration at tt](whole_spectrum.png)

The static-level deviations are those of the `levels` runs of run 1 at the four corners, drawn by `tools/plot_levels.py`.

![Static level deviation](levels.png)

## Open items

`signoff/pending` lists every figure that is not met and every part that is not built yet. The model, the flow of the controller, the drawn core and three of the four planted faults are not built. The carrier and the mixing tone are met on the schematic only, while the specification asks for them on the extracted core.
