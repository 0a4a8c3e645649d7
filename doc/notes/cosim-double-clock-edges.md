# Double clock edges through the input bridge

The first `adc_bridge` had `in_low = 0.6` and `in_high = 1.2`. Between the two thresholds it hands the logic an unknown value, and Verilog counts both 0 to X and X to 1 as rising edges. The controller sometimes took two steps in one clock, and `cal_done` rose at 470 ns instead of about 610 ns in `tests/cosim/cosim_map.sp`.

Fix: one threshold at vdd/2 (`in_low = in_high`). The port-map deck then finds every bit where it belongs and the calibration takes 31 cycles.
