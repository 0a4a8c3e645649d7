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

Every figure below comes from the CI run of this design on 2026-12-20 (`.ci/run` on a fresh clone, run C), with the core drawn and extracted and the other blocks as schematics. The datasheet (`doc/datasheet.md`) gives every corner.

| Row | Limit | Worst corner | Figure | Status |
|---|---|---|---|---|
| `carrier`: 100 MHz carrier, -4 dBFS stream, whole macro | ≥ 200 mV, extracted | ss_hot | 213.3 mV | met |
| `mixing_tone`: 300 MHz tone less 100 MHz tone | ±4 dB, extracted | ss_cold | -2.21 dB | met |
| `function_tt` and `function`: carrier after calibration | ≥ 200 mV | ss_hot | 213.3 mV (230.8 mV at tt) | met |
| `cal_time`: calibration time | ≤ 1000 ns | ss_cold | 620.9 ns | met |
| `static_levels`: deviation from the best-fit line | ≤ 0.3 %FS | ff_cold | 0.237 %FS | met |
| `power`: mixing mode at tt | ≤ 45 mW | tt | 29.9 mW | met |
| `pair_mismatch`: centre pair after calibration, 6 samples | ≤ 0.3 % | sample 3 | 0.063 % | met |
| `core_carrier`: schematic taps on the extracted core | ≥ 200 mV | ss_hot | 213.2 mV | met |
| `logic_bench`, `logic_reset`: controller testbench in Icarus | 0 failures, 0 unknown outputs | | 0 and 0 | met |
| `im3`, `agreement`, `sndr`, `stopband` (model) | | | not built | pending |
| `flow_routing`, `flow_setup`, `flow_hold` | | | not built | pending |

The project adds rows of its own: `cal_fail` is 0 and taps 5 and 6 never read the same bit under the calibration pattern at any corner, the compared pattern reaches the drivers at least 14.5 ns before the strobe, the trim's middle step stays positive, and the centre pair after calibration is held to 0.1 %. `signoff/cuasdac_core.toml` ends in SIGNOFF PASS: DRC clean, LVS matched, the carrier and both reference rails met, and the planted layout fault caught. `signoff/cuasdac.toml` ends in SIGNOFF OPEN, because the model and the controller's flow stand in `signoff/pending`.

## Running it

This project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges every row of the specification from the project's own benches and the drawn core's DRC, LVS and extraction. Only a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Magic, the SKY130 PDK under `$PDK_ROOT`, GNU make and Python 3. The Python packages (numpy, pytest, matplotlib, klayout) are installed by the make targets.

Run the whole macro at tt (reset, calibration, then a -4 dBFS stream in both modes), which prints the calibration time and the carrier and writes `build/whole_spectrum.png`:

```
make demo
```

Build everything from source (the controller, the drawn core and its extraction), run the measurement and logic tests, then `signoff run` on every configuration in `signoff/`:

```
make test
```

`make test` took 33 minutes on 8 cores in run C, with 226 CPU minutes of ngspice analysis, most of it in the transistor runs of `whole` and `calibrate`. While you work on one block, run one bench at one corner, for example `signoff sim signoff/cuasdac.toml levels --corner tt`. Longer runs stay outside CI and are recorded in the datasheet: `make comparator` (decision, noise, step response and offset over 30 samples), `make trim-sweep` (all 64 trim codes), `make mismatch` (200 draws of the centre pair) and `make crossed` (each block's shortest bench at the crossed corners of `corners/crossed.toml`).

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `cuasdac.spice` |
| `layout/` | the Magic script that draws the core |
| `rtl/`, `tb/` | the calibration controller, its `d_cosim` wrapper and its self-checking testbench |
| `model/` | the bandpass sigma-delta modulator |
| `benches/` | the ngspice decks that `signoff` runs |
| `tools/` | coefficient design, stream writer, measurements, rail resistance, finger merge and plots |
| `tests/` | tests of the tools and the modulator, the co-simulation port map, the planted faults, and `cases/` with the committed streams |
| `signoff/` | the two configurations, the copies of the locked limits and `pending` |
| `corners/` | the crossed-corner configuration, run by `make crossed` only |
| `doc/` | datasheet, design review table, design notes and plots |
