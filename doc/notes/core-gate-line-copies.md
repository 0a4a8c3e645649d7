# Gate line copies for the trim

In the first drawn core the twelve trim multiplexers took tap 5's data straight from its gate lines, so `g5a` and `g5b` carried 198 and 195 fF of wiring against 70 and 66 fF on `g6a` and `g6b`. `pair_edges` on that core put tap 5's driver outputs 31 to 42 ps after tap 6's at tt and 53 to 60 ps at ss_cold.

Fix: a small non-inverting buffer (`cuasdac_gate_copy`, 1 and 0.5 µm input inverter) copies each of tap 5's gate lines onto `t5a` and `t5b`, which feed the bit cells, and an identical buffer loads each of tap 6's gate lines. The four buffers sit between the two halves of the centre drivers, tap 5's and tap 6's as mirror images, so the four gate lines run the same length. On the redrawn core `pair_edges` gives at most 0.46 ps at tt.

To open that gap, the centre drivers and both banks of bit cells first moved 5.5 µm outwards. The outermost bit driver's drain strap then landed on the channel track of `d7a`, whose row the trim's `d0` track shares further in, and LVS found `d7a` joined to the bit driver. A shift of 1.6 µm is enough for the buffers, keeps the bit cells clear of the tap 7 track, and LVS matches.
