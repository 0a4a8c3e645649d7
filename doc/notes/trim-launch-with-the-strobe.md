# Trim launched on the strobe edge

In the first interleaved controller, the next decision's trial code left the controller on the same clk_cal edge as the strobe of the current decision. The trim path to the outputs is not retimed, so the code change reaches the comparator input about 1 ns after that edge, while a latch at ss_cold may still be resolving a small input. Between the two searches the code can change by 32 codes, about 3.7 mV at the comparator, which is far larger than the signal under decision.

Fix: the `trim`, `cal_done` and `cal_fail` pins come from falling-edge flops, so a new trial code is launched together with the rising edge of `sample`, 10 ns after the strobe and 10 ns before the sample is held. The calibrate bench at tt (six samples, schematic core) gave the same search codes and residuals to the last digit before and after the change, so the race did not act at tt. The change removes it at every corner at the cost of 10 ns of calibration time.
