# Second load cycle and the carrier window

The first cut of the interleaved controller kept two load cycles ahead of the first decision. The logic bench (`sh tb/run_logic.sh`) then showed `cal_done` on clk_cal edge 32, 627 ns after the reset release. `benches/whole.sp` releases `rst_n` at 20 ns and reports an error when `cal_done` comes after 640 ns, and 32 cycles put it near 650 ns.

Fix: the load phase is one cycle long. Pattern A and `cmp_en` rise on edge 3, 40 ns before the first hold, and `cal_done` rises on edge 31 as before (607 ns after release in the logic bench).
