# cuasdac datasheet

cuasdac converts a one-bit bandpass sigma-delta stream at 400 MS/s into a differential carrier at 100 MHz, or at 300 MHz in mixing mode, into a 100 ohm load. A 12-tap semi-digital FIR filter is built from voltage-mode tap cells. Each tap retimes its bit, optionally mixes it with the clock, and switches a CMOS driver between Vref+ and Vref-. The driver feeds |h| res_high_po units of 3.2 kohm to `outp` or `outn`, and negative taps swap the two sides, so each output sees 64 units in parallel (50 ohm) at every code. After reset the macro measures the weight of tap 5 against tap 6 with its own comparator and sets a 6-bit trim on tap 5.

Unless a figure says otherwise, it comes from the CI run of this design on «CIDATE» (`.ci/run` on a fresh clone, run C), with the core drawn and extracted and every other block as a schematic (transistors with junction areas and estimated wire loads). Figures from runs outside CI name their make target or deck. Nothing here comes from the real-number model, which is not written yet.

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

«PERFORMANCE»
