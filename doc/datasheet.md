# cuasdac datasheet

cuasdac converts a one-bit bandpass sigma-delta stream at 400 MS/s into a differential carrier at 100 MHz, or at 300 MHz in mixing mode, into a 100 ohm load. A 12-tap semi-digital FIR filter is built from voltage-mode tap cells. Each tap retimes its bit, optionally mixes it with the clock, and switches a CMOS driver between Vref+ and Vref-. The driver feeds |h| res_high_po units of 3.2 kohm to `outp` or `outn`, and negative taps swap the two sides. Each output therefore sees 64 units in parallel (50 ohm) at every code. After reset the macro measures the weight of tap 5 against tap 6 with its own comparator and sets a 6-bit trim on tap 5.

Unless a figure says otherwise, it is from the schematic (transistors with junction areas and estimated wire loads, no layout) in the first full `signoff run signoff/cuasdac.toml` of this design, on 2026-12-19 (called run 1 below). The core is not drawn yet, so no figure here is from an extracted layout, and nothing here is from the model, which is not written yet.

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

FIGURES_TABLE

### Simulation cost

CPU_TABLE

## Comparator

The comparator samples `outp - outn` on two 6 pF cap_mim_m3_1 capacitors, amplifies the change through a two-stage resistor-loaded preamp and decides with a StrongARM latch and a NOR set-reset latch. Its tail current comes from a poly resistor into a diode-connected nfet. These figures come from plain ngspice runs of `benches/comp_decide.sp`, `benches/comp_noise.sp` and `benches/comp_offset.sp` (schematic), as `make comparator` runs them.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| decision delay for a 50 µV step | 0.42 ns | 0.70 ns | 0.63 ns | 0.29 ns |
| supply current | 418 µA | 355 µA | 349 µA | 488 µA |
| input noise, `.noise` of the preamp plus kT/C (estimate) | 84 µV rms | | 104 µV rms | |

The input-referred offset over 30 mismatch seeds at tt is -0.12 mV mean and 0.37 mV sigma (1.11 mV at 3 sigma), against 1.7 mV allowed for 1 % of h5. A trim step is about 116 µV at the comparator input. The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. Noise slower than one calibration acts as offset and cancels in the mean of the two searches.

## Plots

![Spectrum of the whole macro after calibration at tt](whole_spectrum.png)

![Static level deviation](levels.png)

## Open items

`signoff/pending` lists every figure that is not met and every part that is not built yet. The model, the flow of the controller, the drawn core and three of the four planted faults are not built. The carrier and the mixing tone are met on the schematic only, while the specification asks for them on the extracted core.
