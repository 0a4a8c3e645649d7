# Gate line copies for the trim

In the first drawn core the twelve trim multiplexers took tap 5's data straight from its gate lines, so `g5a` and `g5b` carried 198 and 195 fF of wiring against 70 and 66 fF on `g6a` and `g6b`. `pair_edges` on that core put tap 5's driver outputs 31 to 42 ps after tap 6's at tt and 53 to 60 ps at ss_cold.

Fix: a small non-inverting buffer (`cuasdac_gate_copy`, 1 and 0.5 µm input inverter) copies each of tap 5's gate lines onto `t5a` and `t5b`, which feed the bit cells, and an identical buffer loads each of tap 6's gate lines. The four buffers sit between the two halves of the centre drivers, tap 5's and tap 6's as mirror images, so the four gate lines run the same length. On the redrawn core `pair_edges` gives at most 0.46 ps at tt.

To open that gap, the centre drivers and both banks of bit cells first moved 5.5 µm outwards. The outermost bit driver's drain strap then landed on the channel track of `d7a`, whose row the trim's `d0` track shares further in, and LVS found `d7a` joined to the bit driver. A shift of 1.6 µm is enough for the buffers, keeps the bit cells clear of the tap 7 track, and LVS matches.

The first copy buffers had a 1 µm input inverter and a 4 µm pfet and 2 µm nfet output stage, which drove about 170 fF of `t5a` and `t5b` line and the twelve multiplexer inputs. The trim bits then switched about 1 ns after tap 5's drivers (`t5a` 377 ps after `d5a`, bit 5 975 ps and bit 0 1110 ps after it, one-off deck on the extracted core at tt), so the ladder was still settling in the last nanosecond of the symbol, where `calibrate` reads each tap. Codes 31 and 32 read up to 0.5 mV apart there, in opposite directions for taps 5 and 6, which the held patterns of the calibration cannot see, and the CI run of commit a28d5d7 found the centre pair at 0.124, 0.126 and 0.118 % after calibration in three of six samples, against the project's 0.1 %.

Fix: the copy buffer's input stage is 2 µm and 1 µm, its output stage and the bit cells' last buffer stage take the widest single finger that their logic columns hold (4.6 µm and 2.7 µm), and the output stages' gate lines are the lowest of the cell's gate lines, within their shorter gate strips. `t5a` follows `d5a` by 225 ps and bit 5 by 757 ps (the same one-off deck, commit 41d2fdd), and the six `calibrate` samples at tt read 0.028 to 0.088 % after calibration in CI run G (extracted core).
