# Early data in the model's edge run

The first `model` run at ss_cold (`signoff sim signoff/cuasdac.toml model --corner ss_cold --samples 0`) gave `im3_dbc` = -43.0 dBc and `sndr_db` = 30.6 dB, against -62.9 dBc and 60.3 dB at tt. Its edge run (`benches/model_edges.sp`) read a rise-fall skew of -445 ps and a tap 6 step of 124 mV where about 155 mV was expected. The waveforms showed tap 6's `gb` falling 1.1 ns before `ga` rose.

The deck changed tap 6's data 0.2 ns after the source clock's rising edge, while `clkp` rises 0.34 ns after it at ss_cold. The tap latches are transparent while `clkp` is low, so the two latches took the new bit at different moments, one before the clock edge and one after it. A flop output in the datapath never changes before `clkp` rises.

Fix: the data now changes 0.8 ns after the source clock's rising edge, inside the high phase of `clkp` at every corner. The same run then read a skew of -26 ps and `im3_dbc` = -61.6 dBc at ss_cold. At tt nothing moved (-62.92 dBc both times), because there `clkp` rises before the old data edge.
