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

Every figure below is from the schematic (transistors, no layout yet) and comes from the full `signoff run signoff/cuasdac.toml` that `.ci/run` made on a fresh clone of this design on 2026-12-19. The datasheet (`doc/datasheet.md`) gives every corner.

| Row | Limit | Worst corner | Figure | Status |
|---|---|---|---|---|
| `function_tt`: carrier after calibration at tt | ≥ 200 mV | tt | 231.1 mV | met |
| `function`: carrier after calibration | ≥ 200 mV | ss_hot | 213.9 mV | met |
| `cal_time`: calibration time | ≤ 1000 ns | ss_cold | 610.7 ns | met |
| `carrier`: 100 MHz carrier, -4 dBFS stream | ≥ 200 mV, extracted | ss_hot | 214.8 mV | met on the schematic; the extracted core is not drawn yet |
| `mixing_tone`: 300 MHz tone less 100 MHz tone | ±4 dB, extracted | ss_cold | -2.01 dB | met on the schematic; the extracted core is not drawn yet |
| `static_levels`: deviation from the best-fit line | ≤ 0.3 %FS | ff_cold | 0.240 %FS | met |
| `power`: mixing mode at tt | ≤ 45 mW | tt | 26.7 mW | met |
| `pair_mismatch`: centre pair after calibration, 6 samples | ≤ 0.3 % | sample 3 | 0.047 % | met |
| `im3`, `agreement`, `sndr`, `stopband` (model) | | | not built | pending |
| `logic_bench`, `logic_reset`: controller testbench in Icarus | 0 failures, 0 unknown outputs | | 0 and 0 | met |
| `flow_routing`, `flow_setup`, `flow_hold` | | | not built | pending |

The verdict of this landing is SIGNOFF OPEN: everything that is not met or not built yet stands in `signoff/pending`, each with its reason.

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

While you work on one block, run one bench at one corner, for example `signoff sim signoff/cuasdac.toml levels --corner tt`. Longer runs stay outside CI and are recorded in the datasheet: `make comparator` (decision, noise, step response and offset over 30 samples), `make trim-sweep` (all 64 trim codes), `make mismatch` (200 draws of the centre pair) and `make crossed` (each block's shortest bench at the crossed corners of `corners/crossed.toml`).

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
