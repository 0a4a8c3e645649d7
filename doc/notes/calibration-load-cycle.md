# Second load cycle and the carrier window

The first cut of the interleaved controller kept two load cycles ahead of the first decision. The logic testbench (`sh tb/run_logic.sh`) then showed `cal_done` on clk_cal edge 32, 627 ns after the reset release. The `whole` bench places its 64-symbol normal window 16 symbols after `cal_done` and must end it before `mode` rises, so every cycle of calibration comes off that margin.

Fix: the load phase is one cycle long. Pattern A and `cmp_en` rise on edge 3, 40 ns before the first hold. With the trim moved to the falling edge (`trim-launch-with-the-strobe.md`), `cal_done` rises on edge 31.5, 617 ns after the release in the logic testbench.
