# cuasdac

cuasdac is a transmit DAC macro for SKY130. It takes a one-bit fourth-order bandpass sigma-delta stream at 400 MS/s and drives a differential carrier at 100 MHz (fs/4), or at 300 MHz (3fs/4) in mixing mode, into 100 ohm. The stream passes through a 12-tap semi-digital FIR filter whose taps are voltage-mode cells. Each tap switches a CMOS driver between Vref+ (1.2 V) and Vref- (0 V), and the driver feeds res_high_po units weighted by the tap's coefficient. Negative taps swap their outputs, so each side sees Ru/K = 50 ohm at every code. At start-up a comparator and a small controller trim centre tap 5 against tap 6.

```
           clk ──► clkbuf ──► clkp/clkn ─────────────┬──────────────┬──────────┐
                     │                                │              │          │
                     └► clkdiv (÷8) ──► clk_cal       ▼              ▼          ▼
 din ──► delay (12 sky130_fd_sc_hd scan flops) ──► tap[0..11] ──► core ──► outp/outn ──► 100 ohm
            ▲ pattern, hold                      latch, XNOR,     drivers,       │
            │                                    mode, predriver  Ru array, trim  │
  rst_n ──► cal (SystemVerilog, clk_cal) ◄── comp ◄──────────────────────────────┘
            │ trim[5:0], sce, pat, sample, strobe, cmp_en
            └► cal_done
```

The filter taps are -1 2 5 -6 -9 9 9 -9 -6 5 2 -1 (K = 64, Ru = 3.2 kohm), a least-squares bandpass design rounded to integer units by `tools/coefficients.py`.

## Results

Every figure below comes from the CI run of this design on 2026-12-20 and 21 (`.ci/run` on a fresh clone, run G), with the core drawn and extracted and the other blocks as schematics, or from the real-number model where the row says so. The drawn core's benches simulate its capacitance and the resistance of `outp`, `outn`, Vref+ and Vref- from Magic's resistance extraction. The datasheet (`doc/datasheet.md`) gives every corner.

| Row | Limit | Worst corner | Figure | Status |
|---|---|---|---|---|
| `carrier`: 100 MHz carrier, -4 dBFS stream, whole macro | ≥ 200 mV, extracted | ss_hot | 210.7 mV | met |
| `mixing_tone`: 300 MHz tone less 100 MHz tone | ±4 dB, extracted | ss_cold | -2.04 dB | met |
| `function_tt` and `function`: carrier after calibration | ≥ 200 mV | ss_hot | 210.7 mV (227.9 mV at tt) | met |
| `cal_time`: calibration time | ≤ 1000 ns | ss_cold | 620.9 ns | met |
| `static_levels`: deviation from the best-fit line | ≤ 0.3 %FS | ff_cold | 0.233 %FS | met |
| `power`: mixing mode at tt, committed -4 dBFS stream with 0.22 of its successive bits repeated (datasheet) | ≤ 45 mW | tt | 29.8 mW | met |
| `pair_mismatch`: centre pair after calibration, 6 samples | ≤ 0.3 % | sample 5 | 0.088 % | met |
| `core_carrier`: schematic taps on the extracted core | ≥ 200 mV | ss_hot | 210.7 mV | met |
| `logic_bench`, `logic_reset`: controller testbench in Icarus | 0 failures, 0 unknown outputs | | 0 and 0 | met |
| `im3`: two -10 dBFS tones after trim, 6 samples at tt | ≤ -60 dBc, model | sample 1 | -62.1 dBc (-61.4 dBc at ss_cold without mismatch) | met |
| `agreement`: model carrier less transistors' | ±0.3 dB, extracted | ss_cold | -0.040 dB | met |
| `sndr`: SNDR over 98 to 102 MHz | ≥ 55 dB, model, stretch | ss_cold | 54.4 dB (58.7 to 60.8 dB elsewhere) | missed, printed |
| `stopband`: 120 to 140 MHz below the unfiltered stream | ≥ 30 dB, model, stretch | every corner | 7.1 dB | missed, printed |
| `flow_routing`, `flow_setup`, `flow_hold`: controller on sky130hd | 0 violations, slack ≥ 0 at slow and fast, 5 % derate | | 0, 0.174 ns and 0.114 ns | met |
| project rows of the drawn core: outputs' series resistance | ≤ 1 ohm, extracted | `outp` | 0.646 ohm (`outn` 0.612 ohm) | met |
| project rows of the drawn core: rails' shared resistance | ≤ 30 mohm, extracted | Vref+ | 68.3 mohm (Vref- 37.5 mohm) | missed, pending |
| project rows of the drawn core: static levels, centre pair edges | ≤ 0.3 %FS, ≤ 5 ps, extracted | ff_cold, ss_cold | 0.233 %FS, 0.90 ps | met |

`signoff/cuasdac.toml` ends in SIGNOFF PASS, and `signoff/cuasdac_core.toml` in SIGNOFF OPEN, because its two rail rows stand in `signoff/pending`.

The project adds rows of its own: `cal_fail` is 0 and taps 5 and 6 never read the same bit under the calibration pattern at any corner, the compared pattern reaches the drivers at least 10 ns before the strobe, the trim's middle step stays positive, and the centre pair after calibration is held to 0.1 %. The controller testbench also passes on the synthesised netlist with the kit's cell models. `signoff/cuasdac.toml` holds the logic fault and two circuit faults (a tap predriver gate on the wrong node fails `static_levels`, and a predriver pfet left at one finger fails `im3`), and `signoff/cuasdac_core.toml` a layout fault (a via row from the pfet sources to Vref+ left out), which LVS catches.

The stretch rows gate nothing. Every open item, with its figure and reason, stands in `signoff/pending`, which CI prints at the end.

### What is drawn and checked

Only the resistor core (drivers, unit array, trim ladders and decoupling) is drawn, in `layout/cuasdac_core.tcl`. The tap cell, the comparator, the clock buffer, the divider and the delay line are schematics with junction areas and estimated wire loads, and the macro has no layout and no LEF of its own yet. signoff runs DRC (the kit's KLayout deck and Magic) and LVS on the core, but no antenna rules. The comparator's 55 µm MIM sampling plates must be split when it is drawn, because the kit's generator stops at 30 µm and its full KLayout deck flags plates over 40 µm.

### Runs

| Run | Commit | What it was |
|---|---|---|
| C | 2d20d0d | `.ci/run` on a fresh clone, the first drawn core (capacitance-only extraction) |
| D | c1ea51c | `.ci/run` on a fresh clone, the model, the agreement and the flow added |
| E | bc91d17 | `.ci/run` on a fresh clone, scripts and documents changed after D |
| F | a28d5d7 | `.ci/run` on a fresh clone, the redrawn core with its wiring resistance in every bench; failed, because `whole` still probed the rail nodes that the top level no longer has, and the centre pair after calibration read 0.118 to 0.126 % in three samples against the project's 0.1 % (`doc/notes/core-gate-line-copies.md`) |
| G | 41d2fdd | `.ci/run` on a fresh clone after both fixes, green in 40.3 minutes |
| H | ac9e302 | `.ci/run` on a fresh clone after documents alone changed, green in 68.0 minutes; the same figures as run G, each run 1.2 to 2.8 times run G's CPU time on the same netlists (datasheet, simulation cost) |

## Running it

This project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification from the project's own benches and the drawn core's DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Magic, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3. The Python packages (numpy, pytest, matplotlib, klayout) are installed by the make targets.

Run the whole macro at tt (reset, calibration, then a -4 dBFS stream in both modes), which prints the calibration time and the carrier and writes `build/whole_spectrum.png`:

```
make demo
```

Build everything from source (the controller, the drawn core and its extraction), run the measurement and logic tests, then `signoff run` on every configuration in `signoff/`:

```
make test
```

`make test` took 40.3 minutes on 8 cores in run G, with 259 CPU minutes of ngspice analysis, and 68.0 minutes with 428.7 CPU minutes in run H on the same netlists, where each run took more CPU time; most of it is in the transistor runs of `whole` and `calibrate`. The specification aims CI at 30 minutes and the project holds it under 35 and aims at 200 CPU minutes, so that a 2-core machine finishes inside CI's 120 minutes. Runs G and H miss both, and both stand in `signoff/pending`. While you work on one block, run one bench at one corner, for example `signoff sim signoff/cuasdac.toml levels --corner tt`. Longer runs stay outside CI and are recorded in the datasheet: `make comparator` (decision, noise, step response and offset over 30 samples), `make trim-sweep` (all 64 trim codes), `make mismatch` (200 draws of the centre pair), `make crossed` (each block's shortest bench at the crossed corners of `corners/crossed.toml`), `make noise` (output noise from `.noise` at four corners), `make model-cases` (the model's design-review cases at tt), `make rc-check` (the drawn core's `core` and `core_levels` on Magic's full resistance extraction at tt and ff_cold) and `make gradient` (static levels and the centre pair with a resistance gradient across the array).

To use the model in your own simulation, compile `model/cuasdac_model.sv` with `rtl/cuasdac_cal.sv` and pass `+model_params=FILE`, a parameter file written by `tools/model_params.py` (the datasheet's section on the model lists the parameters).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `cuasdac.spice` |
| `layout/` | the Magic script that draws the core |
| `rtl/`, `tb/` | the calibration controller, its `d_cosim` wrapper, its self-checking testbench and the model's record testbench |
| `model/` | the real-number model of the macro and the bandpass sigma-delta modulator |
| `flow/` | the controller's OpenROAD configuration, constraints and flow script |
| `benches/` | the ngspice decks that `signoff` runs, and the model and agreement commands with their block decks |
| `tools/` | coefficient design, stream writer, measurements, the wiring reduction of the drawn core, finger merge, gradient runs and plots |
| `tests/` | tests of the tools and the modulator, the co-simulation port map, the planted faults, and `cases/` with the committed streams |
| `signoff/` | the two configurations, the copies of the locked limits and `pending` |
| `corners/` | the crossed-corner configuration, run by `make crossed` only |
| `doc/` | datasheet, design review table, design notes and plots |
