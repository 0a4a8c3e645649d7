# Power-up reset in Verilator

Verilator starts every flop at 0, so the reset synchroniser never sees a falling edge of `rst_n` at time zero, and the outputs stay at 0 until the first clock. The testbench had checked the reset values before any clock edge.

Fix: the testbench checks the reset values after one clock edge with `rst_n` low. An asynchronous assertion in the middle of a run, where a real edge exists, is still tested. Icarus 13 also reports a fully known concatenation as unknown in `$isunknown`, so the unknown-output check reduces the outputs with XOR and compares with `1'bx`.
