# cuasdac datasheet

cuasdac converts a one-bit bandpass sigma-delta stream at 400 MS/s into a differential carrier at 100 MHz, or at 300 MHz in mixing mode, into a 100 ohm load. A 12-tap semi-digital FIR filter is built from voltage-mode tap cells. Each tap retimes its bit, optionally mixes it with the clock, and switches a CMOS driver between Vref+ and Vref-. The driver feeds |h| res_high_po units of 3.2 kohm to `outp` or `outn`, and negative taps swap the two sides, so each output sees 64 units in parallel (50 ohm) at every code. After reset the macro measures the weight of tap 5 against tap 6 with its own comparator and sets a 6-bit trim on tap 5. A real-number SystemVerilog model of the macro, with the controller's own RTL inside, serves as its view in a chip-level simulation and carries the records that are too long for transistors.

Unless a figure says otherwise, it comes from the CI run of this design on 2026-12-21 (`.ci/run` on a fresh clone of commit 41d2fdd, run G), with the core drawn and extracted and every other block as a schematic (transistors with junction areas and estimated wire loads). Every bench that holds the drawn core simulates its capacitance and the resistance of `outp`, `outn`, Vref+ and Vref- from Magic's resistance extraction. The model's figures come from the model, with its parameters taken from block runs of the extracted core and the schematic taps at the same corner. Figures from runs outside CI name their make target, deck or commit.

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

Run G, with the core extracted. Every binding row is met at every corner. `signoff/cuasdac.toml` ends in SIGNOFF PASS. The two stretch rows are missed (`sndr` at ss_cold and `stopband` everywhere), printed and listed in `signoff/pending`, and so are the drawn core's two rail rows, so `signoff/cuasdac_core.toml` ends in SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 100 MHz carrier after calibration, `whole.carrier_mv` | ≥ 200 mV | 227.9 mV | 217.1 mV | 210.7 mV | 248.5 mV |
| mixing tone less carrier, `whole.mixing_delta_db` | ±4 dB | -1.99 dB | -2.04 dB | -2.01 dB | -2.00 dB |
| power in mixing mode, `whole.power_mw`, committed -4 dBFS stream (0.22 of successive bits repeated) | ≤ 45 mW at tt | 29.8 mW | 24.5 mW | 25.5 mW | 34.9 mW |
| of which from vdd, `whole.power_vdd_mw`, same stream | | 13.7 mW | 10.4 mW | 11.2 mW | 16.5 mW |
| of which from Vref+, `whole.power_vrefp_mw` | | 16.1 mW | 14.2 mW | 14.3 mW | 18.4 mW |
| calibration time, `whole.cal_time_ns` | ≤ 1000 ns | 620.0 ns | 620.9 ns | 620.7 ns | 619.6 ns |
| search codes and final code (no mismatch) | | 31, 31, 31 | 31, 31, 31 | 31, 31, 31 | 31, 31, 31 |
| `whole.cal_fail` | 0 | 0 | 0 | 0 | 0 |
| edges with taps 5 and 6 equal under the pattern, `whole.pair_equal_edges` | 0 | 0 | 0 | 0 | 0 |
| compared pattern at the drivers to strobe, `whole.arrival_to_strobe_ns` | ≥ 10 ns | 14.6 ns | 15.3 ns | 15.2 ns | 14.5 ns |
| static level deviation, `levels.inl_pct` | ≤ 0.3 %FS | 0.169 %FS | 0.152 %FS | 0.133 %FS | 0.233 %FS |
| trim step from code 31 to 32, `trim.middle_step_uv` | > 0 | 65.4 µV | 55.0 µV | 59.4 µV | 71.1 µV |
| carrier, schematic datapath on the extracted core, `core.carrier_mv` | ≥ 200 mV | 228.0 mV | 217.1 mV | 210.7 mV | 247.8 mV |
| static level deviation on the drawn core, `core_levels.inl_pct` | ≤ 0.3 %FS | 0.169 %FS | 0.150 %FS | 0.133 %FS | 0.233 %FS |

In mixing mode every tap switches in the middle of each symbol and also at each symbol edge where its bit repeats, so the vdd share grows with the stream's share of repeated successive bits. The power rows hold for the committed stream of `whole` (`tests/cases/tone_m4dbfs_whole.bits`); its share is the mean over the twelve taps of the bits that each holds in the 64-symbol mixing window (0.219 to 0.234 tap by tap), counted from that file by a one-off script on commit ac9e302, not from a simulation.

The output wiring (0.65 ohm a side) and the drawn rails cost about 1 % of the carrier against the capacitance-only extraction of the same core (230.0 against 228.1 mV in `core` at tt, one-off runs on commit 1f314f7).

Vref- is 0 V, so it delivers no power. The controller's own power is not in these figures, because it runs in `d_cosim`. The flow's power report of the routed controller at tt (ss, ff and tt Liberty of sky130_fd_sc_hd, inputs toggling 0.1 times a `clk_cal` period) gives 0.23 mW, an estimate that brings the total at tt to about 30.1 mW (run D). The static-level deviation at ff_cold agrees with the network solve of `tools/coefficients.py` (0.254 %FS with 0.03 ohm rails and ideal switches).

The deepest dip of the core's reference below its mean (`whole.reference_dip_normal_mv` and `whole.reference_dip_mixing_mv`, Vref+ less Vref- at the core's pins over each 64-symbol window) is 7.3 and 6.8 mV at tt, 5.1 and 4.4 mV at ss_cold, 6.7 and 5.9 mV at ss_hot and 8.0 and 7.1 mV at ff_cold (run G). Run D read the same dip behind the typed rail resistors, 7.7 and 6.6 mV at tt. The decoupling takes out the edge dips, which reach 54.7 and 61.3 mV without it (a one-off `signoff sim` of `whole` at tt on the schematic core, with the capacitors removed) against 4.95 and 4.15 mV with it on the same schematic core. What remains follows the code through the two 1 ohm feeds, and the extracted core adds the charge that its driver wiring couples into the rails at each edge.

### Calibration over mismatch

The six fixed-seed mismatch samples at tt (`calibrate`, run G). Each level is read in the last nanosecond of an output symbol as a single one passes through the delay line, once in reset (trim at 32) and once after `cal_done`.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| before trim (code 32) | 0.223 % | 0.081 % | 0.165 % | 0.030 % | 0.040 % | 0.068 % |
| search codes A, B | 28, 30 | 33, 28 | 28, 31 | 25, 38 | 29, 33 | 30, 32 |
| final code | 29 | 31 | 30 | 32 | 31 | 31 |
| after calibration | -0.048 % | -0.054 % | -0.028 % | 0.030 % | -0.088 % | -0.068 % |

`pair_mismatch_pct` is at most 0.088 %, within both the specification's 0.3 % and the project's 0.1 %. No search ended at code 0 or 63. The residual leans negative, because the trim ladder still settles in the last nanosecond of a symbol, where the bench reads each tap, while the calibration compares held patterns (`doc/notes/core-gate-line-copies.md`). Two of the six samples start above 0.1 % in this draw (0.223 and 0.165 %), so a calibration that did nothing would still fail the project's row. The merged drivers of the simulated core take one mismatch draw per driver, sized for one finger, as the schematic's `m` does, so the driver part of these pre-trim figures is larger than a drawn driver of many fingers would give.

## Real-number model

`model/cuasdac_model.sv` is the macro's view for a chip-level simulation. Its module `cuasdac_model` has the macro's pins, with `outp` and `outn` as `real` volts, and holds the calibration controller's own RTL (`rtl/cuasdac_cal.sv`), a divide-by-8 for `clk_cal`, a behavioural comparator and the resistor network of the taps. Compile it with the controller and give it a parameter file:

```
iverilog -g2012 -o sim your_top.sv model/cuasdac_model.sv rtl/cuasdac_cal.sv
vvp -n sim +model_params=model.params
```

The parameter file holds one `name value` line a parameter. `tools/model_params.py fit` writes it from the block runs of one corner or mismatch sample, and `tests/cases/model_nominal.params` holds hand values at tt for a quick start. `tests/test_model.py` drives the model with those values through reset, calibration and both modes: it checks the impulse response against the static formula tap by tap, the trim code against a tap 5 made 1 % heavy or light, the cancellation of a ±2 mV comparator offset, `cal_fail` for an offset beyond the trim range, the half-period flip of mixing mode, and the size and sign of both edge terms.

At every falling clock edge, and in mixing mode at every rising edge too, the model solves four nodes: `outp`, `outn` and the core's Vref+ and Vref- nodes. Each tap has two legs. A leg at Vref+ joins its output to the Vref+ node through `g_high` (its units in series with the driver's pfet), and a leg at Vref- joins it to the Vref- node through `g_low`. Each trim ladder is a Thevenin source of conductance `g_trim` whose voltage divides the two reference nodes by the share of its bits at Vref+, code/64 or (63 - code)/64 with tap 5's bit. The reference nodes reach their sources through `r_feed_p` and `r_feed_n`, the 1 ohm feeds plus the drawn rails, and the outputs are joined by the 100 ohm load. Every tap that toggles on an edge draws `q_edge_p` and `q_edge_n` a unit from the reference nodes, spread over the time until the next edge, and moves the output's area by -sign × units × (one unit's step) × `t_skew`/2. The outputs change `t_edge` after the clock edge. The edge terms assume the 2.5 ns period of a 400 MHz clock.

| Parameter | Meaning | Block run (deck) |
|---|---|---|
| `g_high_Ka`, `g_low_Ka`, `g_high_Kb`, `g_low_Kb` | each leg's conductance from Vref+ and from Vref-, tap K, side a or b | `benches/model_legs.sp`: the extracted core with outputs held at 0.3 and 0.9 V, each tap set to 1 in turn, trim at codes 0 and 63 |
| `g_trim` | trim ladder, one side | the same, from the change of tap 5's step between codes 0 and 63 |
| `t_edge`, `t_skew` | clock edge to the differential step, and a turn to 1 less a turn to 0 | `benches/model_edges.sp`: clock buffer, tap 6 and the extracted core, areas of both steps against their final levels |
| `q_edge_p`, `q_edge_n` | charge drawn from each reference a unit toggle | the same, source currents through the 1 ohm feeds |
| `r_feed_p`, `r_feed_n` | 1 ohm plus the rail's shared resistance | `tools/wires.py figures` on the core's reduced netlist (`core.rail_vrefp_mohm`, `core.rail_vrefn_mohm`) |
| `comp_offset`, `comp_noise` | comparator offset and input noise, drawn each decision from a seeded normal source | `benches/comp_offset.sp` (bisection) and `benches/comp_noise.sp` (`.noise` estimate) |

The `model` bench (`benches/model.sh`) makes these block runs at each corner and mismatch sample, writes the parameters, and runs `tb/model_record_tb.sv`. That testbench releases reset, lets the model calibrate with the controller, and then plays 65563 symbols of a stream from `model/bpsdm.py`, written at build time by `tools/streams.py` (`make streams`): two -10 dBFS tones at 99.652 and 100.348 MHz, then one -4 dBFS tone at 100.507 MHz. After 16 flush symbols and 11 more that fill the delay line, it records 65536 outputs, one a symbol. The tone sits 0.5 MHz off 100 MHz, because the third harmonic of a tone at exactly fs/4 aliases onto the tone itself. `tools/measure.py model` then prints:

| Figure | Definition |
|---|---|
| `im3_dbc` | worst third-order product of the two tones against its nearer tone, Hann window |
| `im3_ideal_dbc` | the same stream through ideal taps, the stream's own floor |
| `sndr_db` | tone over noise and distortion from 98 to 102 MHz |
| `sndr_wide_db` | the same from 96 to 104 MHz |
| `stopband_db` | noise from 120 to 140 MHz relative to the tone, the unfiltered stream less the model's output |

The `agreement` bench (`benches/agreement.sh`) runs the `core` deck, the schematic datapath on the extracted core with 16 flush and 64 symbols of a -4 dBFS stream at trim code 32, makes the leg and edge runs, and plays the same bits, from the first, through the model's network at code 32. It prints the carrier of each over the same 16 periods and `carrier_error_db`, the model's less the transistors'.

### Model results

Run G. The rows of `model` come from the model, with parameters from block runs of the extracted core and schematic taps at each corner, and the rails' shared resistance from the core's reduced netlist; the agreement's transistor carrier comes from the schematic datapath on the extracted core:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| IM3 of two -10 dBFS tones, `model.im3_dbc` | ≤ -60 dBc | -62.7 dBc | -61.4 dBc | -63.5 dBc | -61.5 dBc |
| the same stream through ideal taps, `model.im3_ideal_dbc` | | -74.1 dBc | -74.1 dBc | -74.1 dBc | -74.1 dBc |
| SNDR over 98 to 102 MHz, `model.sndr_db` | ≥ 55 dB (stretch) | 60.0 dB | 54.4 dB | 58.7 dB | 60.8 dB |
| SNDR over 96 to 104 MHz, `model.sndr_wide_db` | | 48.0 dB | 46.7 dB | 47.8 dB | 48.1 dB |
| shaped noise from 120 to 140 MHz, `model.stopband_db` | ≥ 30 dB (stretch) | 7.09 dB | 7.10 dB | 7.10 dB | 7.09 dB |
| trim code after the model's calibration | | 32 | 32 | 32 | 32 |
| model less transistors, `agreement.carrier_error_db` | ±0.3 dB | -0.009 dB | -0.040 dB | -0.011 dB | -0.005 dB |
| carrier on transistors, `agreement.carrier_mv` | | 228.1 mV | 217.1 mV | 210.7 mV | 247.8 mV |
| carrier of the model, `agreement.carrier_model_mv` | | 227.8 mV | 216.1 mV | 210.5 mV | 247.6 mV |

The six fixed-seed mismatch samples at tt, each with its own block runs:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| `model.im3_dbc` | -62.1 dBc | -63.5 dBc | -62.7 dBc | -63.1 dBc | -62.8 dBc | -62.5 dBc |
| `model.stopband_db` | 7.09 dB | 7.09 dB | 7.09 dB | 7.09 dB | 7.10 dB | 7.09 dB |
| comparator offset from its block run | -0.516 mV | 0.021 mV | 0.187 mV | 0.121 mV | -0.189 mV | -0.250 mV |
| `t_skew` from its block run | -16.3 ps | -2.6 ps | -10.3 ps | -7.3 ps | -10.2 ps | -12.1 ps |

The worst IM3 of the mismatch set is -62.1 dBc, 2.1 dB inside the limit, and the worst over the corners is -61.4 dBc at ss_cold, against -62.5 and -61.6 dBc in run D, whose model carried 11 mohm of typed rail. The model now adds the drawn rails, 68.3 and 37.5 mohm, to its 1 ohm feeds. Most of the IM3 is the reference drop of DR4: with the 1 ohm feeds left out the model gave -70.2 dBc at tt (`make model-cases`, run D's commit).

Parameters taken from the block runs of run G:

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| `t_edge`, clock edge to the differential step | 0.704 ns | 0.988 ns | 0.954 ns | 0.535 ns |
| `t_skew`, turn to 1 less turn to 0 | -10.4 ps | -26.5 ps | -13.8 ps | -7.9 ps |
| `q_edge_p`, charge from Vref+ a unit toggle | 63 fC | 43 fC | 59 fC | 63 fC |
| `comp_noise`, comparator input noise (estimate) | 85 µV | 69 µV | 98 µV | 72 µV |
| `r_feed_p`, `r_feed_n`, the feeds with the drawn rails | 1.068, 1.037 ohm | the same | the same | the same |

The leg fit residual, the largest difference between a measured side current of the leg run (about 5.8 mA) and the one that the fitted conductances give, was at most 0.5 % of the side current in run D (ss_cold) and was not collected for run G. It is the drivers' on-resistance moving with their drain voltage, which the model's fixed conductances leave out.

### Design-review cases of the model

`make model-cases` runs these at tt on commit c1ea51c, outside CI:

| Case | Figure | Result |
|---|---|---|
| IM3 with the 1 ohm feeds (DR4) | `model.im3_dbc` | -62.9 dBc |
| IM3 with the feeds left out, rails kept (DR4) | `model.im3_dbc`, `MODEL_FEED=0` | -70.2 dBc |
| IM3 of the stream through ideal taps (DR10) | `model.im3_ideal_dbc` | -74.1 dBc |
| IM3 without the edge charge (DR14) | `model.im3_dbc`, `MODEL_CHARGE=0` | -62.9 dBc, 0.006 dB from the case with it |
| static levels of the model at tt and ff_cold (DR4) | `model_levels.model_inl_pct` | 0.190 and 0.248 %FS (model), beside 0.182 and 0.237 %FS from `levels` (run C, extracted core) |
| agreement after two different pasts (DR7) | `agreement.carrier_error_db` | -0.020 dB, and -0.011 dB with the 16 flush bits inverted (the transistors' carrier 181.4 mV there) |

The agreement moves by 0.009 dB between the two pasts, within the 0.02 dB that DR7 asks for, although the transistors' carrier moves by 2.1 dB, because the first 11 symbols of the window still hold flush bits.

## Output noise

`make noise` estimates the thermal noise at the output with `.noise` (`benches/noise.sp`) on the schematic core (the table is from `make noise` on commit ab5eaa7), with the taps held at pattern A (D = 32), the 1 ohm feeds and the 100 ohm load, whose own noise is included. These figures are estimates. ngspice has no periodic noise analysis, so noise folded by the switching and the clock's jitter is not in them.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| noise density at 100 MHz | 0.92 nV/√Hz | 0.83 nV/√Hz | 1.04 nV/√Hz | 0.77 nV/√Hz |
| noise over 98 to 102 MHz | 1.83 µV rms | 1.66 µV rms | 2.08 µV rms | 1.54 µV rms |
| SNR of a -10 dBFS tone over 98 to 102 MHz | 97.3 dB | 98.2 dB | 96.2 dB | 98.8 dB |

The density is the 4kT noise of about 103 ohm across both sides (64 units and their drivers a side) in parallel with the load, which gives about half of it (0.917 nV/√Hz by hand at tt). Even at ss_hot the thermal SNR is about 40 dB above the 55 dB SNDR goal, so resistor noise takes less than 0.001 dB from the SNDR, which the modulator's shaped quantization noise and the circuit's distortion set. The kit's fixed-width `sky130_fd_pr__res_high_po_2p85`, which the extraction names, is a wrapper of the generic model in the models that signoff loads and makes the same noise: the extracted core gave 0.9157 nV/√Hz against 0.9159 on the schematic in a one-off run of the same deck at tt before commit c1ea51c.

## Controller implementation

`flow/run.sh` takes `rtl/cuasdac_cal.sv` through the kit's stock OpenROAD flow on sky130hd (`flow/config.mk`, `flow/cuasdac_cal.sdc`), repairing the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and then times the routed design at each corner on its own in OpenROAD with a 5 % derate. `clk_cal` is 50 MHz. `pat`, `sce`, `strobe` and `cmp_en` must settle within 2.5 ns of the rising edge and `trim`, `cal_done`, `cal_fail`, `mix` and `sample` within 2.5 ns of the falling edge, so that the pattern flop and the delay line take them on the second `clkp` edge (DR12). The flow bench also runs the controller testbench on the synthesised netlist with the kit's functional cell models.

| Figure | Run D |
|---|---|
| `flow.route_violations` | 0 |
| `flow.setup_slack_ns`, worst of slow and fast | 0.174 ns (slow corner, the `trim[5]` flop to its output) |
| `flow.hold_slack_ns`, worst of slow and fast | 0.114 ns (fast corner, the reset synchroniser) |
| `flow.gate_failures`, `flow.gate_unknown_outputs` | 0 and 0 |
| standard cells after synthesis | 193 (2306 µm²) |
| power at tt, estimate from the flow's report | 0.23 mW |

The gate-level bench runs the flops in zero time, as the RTL does, because the testbench checks that the trim moves exactly on a falling edge (`doc/notes/flow-gate-bench-delays.md`).

## Drawn core

`layout/cuasdac_core.tcl` draws the core with the kit's device generators (`make layout`). It is the only block drawn so far. The tap cell, the comparator, the clock buffer, the divider and the delay line are schematics, and the macro has no layout or LEF of its own yet (`signoff/pending`).

The unit array is one row of 176 res_high_po columns between two dummy rows, inside a guard ring. The taps are placed as a common centroid. Side a of each outer tap lies on the left half and side b at the mirrored column on the right, taps k and 11-k alternating from the ends inwards, and taps 5 and 6 interleave about the centre line. Every tap's centroid then lies on the array's centre (taps 5 and 6 half a column either side of it), and no tap's drain net crosses the array. `make layout` prints each tap's centroid offset. Each driver sits under its own units, the two R-2R trim ladders and their twelve bit cells sit beside tap 5, and 96 stacked pairs of 30 µm MIM capacitors (0.35 nF at tt) cover the array in six rows.

Each unit reaches its output through its own via stack into a strap of metal 3 and 4 over the active row, 13.1 µm tall for `outp` and 14.0 µm for `outn`. The outputs leave at the top edge, where the centre MIM column is left out, `outn` on metal 3 and 4 and `outp` on metal 5. Vref+ runs on metal 4 and 5 over the whole driver band, and Vref- on one metal 3 sheet from the nfet sources up to the output straps, which the pfet sources pass through on islands. Both reference pins are at the centre of the bottom edge.

![Drawn core](core_layout.png)

The picture is drawn by `tools/plot_layout.py` from the GDS that `make layout` writes.

### Wiring resistance

The converter's current flows in `outp`, `outn`, Vref+ and Vref-, and a capacitance-only extraction ties every terminal of a net to one node. `make extracted` therefore takes Magic's resistance extraction of the core (signoff's `parasitics = "rc"`), merges each transistor's fingers, keeps the capacitance of every net, and reduces the resistor networks of those four nets onto their device terminals exactly at DC (`tools/wires.py reduce`). Every bench that holds the drawn core, in both configurations, simulates that netlist. `tools/wires.py figures` reads the figures below from it, so they come from the drawn path.

| Figure (run G) | Value | Limit |
|---|---|---|
| `outp` in series with its 50 ohm, equal unit currents (`core.output_outp_ohm`) | 0.646 ohm | ≤ 1 ohm |
| `outn` in series with its 50 ohm, equal unit currents (`core.output_outn_ohm`) | 0.612 ohm | ≤ 1 ohm |
| Vref+ shared by the tap drivers (`core.rail_vrefp_mohm`) | 68.3 mohm | ≤ 30 mohm, open |
| Vref- shared by the tap drivers (`core.rail_vrefn_mohm`) | 37.5 mohm | ≤ 30 mohm, open |

A rail's shared resistance is the mean transfer resistance between the tap drivers' sources with the pin held at its potential, which is the part of the rail that one driver's current puts on the others. Both rails miss the plan's 30 mohm after three attempts (`doc/notes/core-reference-rails.md`), and the two rows stand in `signoff/pending`. The rails are in every simulated netlist, and the model adds them to its 1 ohm feeds, so `levels`, `core_levels`, `whole` and `model.im3_dbc` are the figures of the rails as drawn.

The reduced netlist was checked once against the full resistance extraction, which signoff simulates with `-D core_netlist=` (`make rc-check`), at tt and ff_cold. The agreement required is 0.1 dB on the carrier and 0.02 %FS on the static-level deviation.

| Figure | Corner | Reduced netlist | Full resistance extraction | Difference |
|---|---|---|---|---|
| `core.carrier_mv` | tt | 228.06 mV | 226.99 mV | 0.041 dB |
| `core.carrier_mv` | ff_cold | 247.74 mV | 246.53 mV | 0.043 dB |
| `core_levels.inl_pct` | tt | 0.1694 %FS | 0.1770 %FS | 0.0076 %FS |
| `core_levels.inl_pct` | ff_cold | 0.2332 %FS | 0.2401 %FS | 0.0070 %FS |

Both agree within what was required. The reduced netlist leaves out the resistance of every other net (the drain tracks, gate lines and trim wiring), which the full extraction keeps, and that takes about 0.5 % from the full extraction's carrier. The reduced figures are from `signoff run signoff/cuasdac_core.toml` on commit 1f314f7 and the full ones from `make rc-check` (the `core` runs on commit 9478159 and the `core_levels` runs, with KLU, on commit 1f314f7); the core's geometry is the same in all three. The later commits changed only the gate-line copies and the bit cells' last stages, and run G's `core` and `core_levels` on the final netlist differ from the reduced figures above by at most 0.03 mV and 0.0006 %FS. On the full extraction `core` took 1753 s of analysis at tt and 2167 s at ff_cold, and `core_levels` 487 and 992 s, against 259, 303, 26 and 51 s on the reduced netlist, four runs sharing the machine each time. On the capacitance-only netlist, which leaves out all wiring resistance, `core_levels` gives 0.2462 %FS at ff_cold, and its deviation curve differs from the reduced netlist's by at most 0.086 %FS, so the straps bend the static levels far less than the 0.2 %FS that the plan allows them.

### Electromigration

The output straps carry at most 6 mA, the peak of ±0.6 V into the 100 ohm load. The kit's technology LEF for sky130_fd_sc_hd gives, at a junction temperature of 90 C, 6.8 mA/µm average and 14.9 mA/µm rms for metal 3 and 4, 10.17 and 22.34 mA/µm for metal 5, and 2.8 and 6.1 mA/µm for metal 1 and 2. The narrowest path of the whole output current is the `outp` strap on metal 3 and 4, 13.1 µm tall, which carries 0.46 mA/µm if one metal took it all, 15 times inside the average limit. The `outp` exit on metal 5 (15.6 µm) carries 0.38 mA/µm and the `outn` exit (16.5 µm of metal 3 and 4) at most 0.36 mA/µm. A unit's own rise, 0.6 µm of metal 2, carries at most 0.38 mA (1.2 V across one unit), 0.63 mA/µm against 2.8. These are hand calculations from the drawn widths.

### Common centroid under a gradient

`make gradient` runs `core_levels` and `pair_draw` at tt with the units' resistance raised linearly from 1 % low at the array's left end to 1 % high at its right end (`tools/gradient.py`, which takes each unit's column from the table that the layout script writes), and fits each tap's weight to the 65 levels with and without the gradient (`tools/tap_weights.py`). On the extracted core with its wiring resistance:

| Figure | Without | With the gradient |
|---|---|---|
| largest change of a tap weight | | 0.028 % (tap 0) |
| largest difference between the changes of taps k and 11-k | | 0.044 % (taps 0 and 11) |
| centre pair before trim (`pair_draw.pre_trim_mismatch_pct`) | 0.0086 % | 0.0139 % |
| static-level deviation (`core_levels.inl_pct`) | 0.1694 %FS | 0.1701 %FS |

The figures are from `make gradient` on commit 1f314f7. Each pair moves alike to within 0.05 % of its weight, which is close to what the operating points resolve for the one-unit taps (a first run on the dense netlist of commit 9478159 gave 0.015 % and 0.014 % for the first two rows).

In the first drawn core, whose taps k and 11-k were mirror images of each other, the same gradient would have moved taps 0 and 11 by about -0.98 and +0.98 % and taps 4 and 7 by about -0.57 and +0.57 % (their centroids 286 and 166.5 µm either side of the centre of a 586 µm array, a hand calculation).

### Centre pair timing

Tap 5's gate lines drive only its own drivers and the inputs of two small buffers (`cuasdac_gate_copy`), which carry its data to the trim bit cells, and tap 6's gate lines carry an identical pair of buffers, so the four gate lines are loaded alike. `pair_edges` drives taps 5 and 6 together through the schematic clock buffer and tap cells into the extracted core and prints tap 5's driver edge less tap 6's at mid-rail, rising and falling, on both sides. The project row `centre_pair_edges` holds the worst of the four to 5 ps.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| worst of the four edges, `pair_edges.edge_worst_ps` | 0.47 ps | 0.90 ps | 0.72 ps | 0.35 ps |

The figures are from run G.

In the first drawn core the trim multiplexers loaded tap 5's gate lines with 198 and 195 fF of wiring against 70 and 66 fF on tap 6's, and `pair_edges` put tap 5 31 to 42 ps late at tt and 53 to 60 ps at ss_cold.

### Checks

| Figure | Value | Source |
|---|---|---|
| size | 602 × 268.2 µm (161,460 µm²) | `cuasdac_core.area_um2`, run G |
| DRC (KLayout deck and Magic) | no error | run G |
| LVS | match | run G |
| antenna rules | not run | signoff does not check them |
| planted fault (a via row from the pfet sources to Vref+ left out) | caught by LVS | run G |

signoff does not run antenna rules on an analog block, so no antenna check has been made on the core. The long output straps and gate lines end on diffusion at the drivers, but that has not been checked.

## Runs outside CI

These runs are make targets, each run once on this design after run C, with the drawn core extracted where the bench contains it. No circuit changed after them.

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

Every ngspice run uses one thread. The table gives ngspice's own analysis time from each log of run H (`.ci/run` on a fresh clone of commit ac9e302, which changed documents only after run G), with run G's in brackets. In both runs up to eight runs of `signoff/cuasdac.toml` and the runs of `signoff/cuasdac_core.toml` shared the eight cores, so each is longer than the same run alone. For the command benches it is the sum over their block runs.

| Bench | Length | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| `whole` | reset, calibration, 16 + 64 + 64 symbols | 2438 s (1553) | 2515 s (1615) | 2306 s (1441) | 3265 s (1928) |
| `calibrate`, six samples at tt | reset, calibration, two ones | 1490, 1597, 1549, 1443, 1413 and 1367 s (983, 1002, 995, 932, 773 and 708) | | | |
| `agreement` | 16 + 64 symbols, leg and edge runs | 388 s (195) | 355 s (189) | 334 s (164) | 518 s (236) |
| `model`, corner runs | leg, edge, noise and comparator offset runs | 40 s (15) | 38 s (18) | 35 s (19) | 65 s (28) |
| `model`, six samples at tt | the same | 36 to 42 s each, 233 s in all (16 to 20 s each, 110 s in all) | | | |
| `levels` | 65 operating points | 80 s (47) | 91 s (63) | 70 s (48) | 233 s (136) |
| `trim` | 12 operating points | 10 s (4) | 9 s (5) | 10 s (5) | 194 s (69) |
| `core` (`signoff/cuasdac_core.toml`) | 16 + 64 symbols | 646 s (411) | 525 s (430) | 579 s (337) | 774 s (503) |
| `core_levels` (`signoff/cuasdac_core.toml`) | 65 operating points | 58 s (34) | 106 s (62) | 78 s (43) | 194 s (116) |
| `pair_edges` (`signoff/cuasdac_core.toml`) | 22 ns | 65 s (26) | 63 s (25) | 54 s (24) | 55 s (26) |
| fault on `static_levels` | `levels` at four corners | 217 s in all (103) | | | |
| fault on `im3` | `model` block runs, six samples at tt | 224 s in all (113) | | | |

Run H's `model` figures include every block run in the folder (legs, edges, noise and offset); the run G figures in brackets are as recorded then.

| Figure | Run H | Run G | Aim |
|---|---|---|---|
| wall time of `.ci/run` | 4077 s (68.0 minutes) | 2417 s (40.3 minutes) | 30 minutes, held under 35 |
| longest single run | `whole` at ff_cold, 3265 s | `whole` at ff_cold, 1928 s | |
| ngspice analysis, the sum over the 110 logs | 25,725 s (428.7 CPU minutes) | 15,540 s (259 CPU minutes) | 200 CPU minutes |
| total CPU of `.ci/run` | 424.2 minutes user and 3.1 minutes system, from bash's `time` keyword | not recorded | |

Run H's total CPU was read with bash's `time` keyword around `.ci/run`, which reports the same resource use of the waited child processes as `/usr/bin/time`; `/usr/bin/time` itself was not used. Runs G and H simulated the same netlists: run H changed only documents, its figures equal run G's in every row of this datasheet that was compared (`whole`, `calibrate`, `levels`, `trim`, `agreement`, `model`, `core`, `core_levels`, `pair_edges` and the flow's slack), and `calibrate` sample 1 took 21,587 time points, inside the 21,500 to 22,800 of run D. Yet every run took 1.2 to 2.8 times its run G analysis time (the ten runs of `whole` and `calibrate` 1.5 to 1.9 times), and ngspice's analysis time counts CPU seconds, so the machine of run H gave less work per CPU second than run G's; run H does not show a change in the design's cost. Both runs miss the wall time and the CPU aim, and both figures stand in `signoff/pending`.

Three things were added between run E (34.6 minutes, 237 CPU minutes) and run G: Magic's resistance extraction of the core (about 2 minutes) now runs before the sign-off runs, the simulated core carries its wiring resistance (about 5 % more time in `core` against the capacitance-only netlist beside it, `doc/notes/ci-cost.md`), and the core's configuration runs three benches at four corners beside the macro's. Ways not yet tried are to run the core's configuration on two workers beside the macro's, so that the macro's ten long runs get the cores at once, and to take the resistance extraction from a configuration written at build time, which would let the core's sign-off check its capacitance against the faster capacitance-only extraction. On a 2-core machine the work would take over two hours, past the 120 minutes where CI stops. `whole` and `calibrate` take 75 % of the analysis time in both runs, and they cannot use device bypass, which blinds the comparator (`doc/notes/bypass-blinds-the-comparator.md`).

## Plots

The spectrum is of `outp - outn` over the 64 normal-mode symbols after calibration in the `whole` run at tt of run C (the first drawn core, capacitance-only extraction), drawn by `tools/plot_spectrum.py`. It and the static-level plot below were not redrawn for the redrawn core of run G, whose carrier is 1 % lower.

![Spectrum of the whole macro after calibration at tt](whole_spectrum.png)

The static-level deviations are those of the `levels` runs of run C at the four corners (extracted core), drawn by `tools/plot_levels.py`.

![Static level deviation](levels.png)

The two model spectra are those of the `model` run at tt of run D, drawn by `tools/plot_model.py` with a Hann window, 0 dBFS being a 0.6 V peak sine at the output. The first shows the two -10 dBFS tones and their third-order products at 98.96 and 101.04 MHz. The second shows the -4 dBFS tone over the whole band with the SNDR band (98 to 102 MHz) and the stopband (120 to 140 MHz) shaded.

![Two-tone spectrum of the model at tt](model_two_tone.png)

![Spectrum of the model at tt, -4 dBFS tone](model_spectrum.png)

## Open items

`signoff/pending` lists what is not met, with its figure: the two stretch rows of the model (`sndr` at ss_cold and `stopband` at every corner), the drawn core's two rail rows (68.3 and 37.5 mohm against 30), the CPU minutes and the wall time of CI (259 CPU minutes and 40.3 minutes in run G, 428.7 and 68.0 in run H), and every block, view and check not built yet: the tap cell, the comparator, the clock buffer, the divider and the delay line are schematics, and the macro has no layout and no LEF. The datasheet does not yet give the macro's operating conditions, the timing of `din` against `clk` or its start-up behaviour (DR34). The model's second agreement figure, the taps' rise and fall matching and the controller's crossing constraints (DR24 to DR33) are not built yet.
