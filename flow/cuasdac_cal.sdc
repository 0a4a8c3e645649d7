# cuasdac_cal constraints

# Calibration clock
create_clock -name clk_cal -period 20.0 [get_ports clk_cal]
set_clock_uncertainty -setup 0.2 [get_clocks clk_cal]
set_clock_uncertainty -hold 0.05 [get_clocks clk_cal]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The divider and the macro's input buffers are buf_2 cells. sce runs to the scan enable
# of all twelve delay-line flops and mix to the mode inverter of every tap.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_load 0.06 [get_ports sce]
set_load 0.04 [get_ports mix]

# Reset release
# rst_n also releases the clk_cal divider, whose first rising edge comes on the fourth clkp
# edge, 7.5 to 10 ns after the release. The release is therefore timed as arriving 12.5 ns
# after one rising edge and 7.5 ns ahead of the next. Assertion is asynchronous.
set_input_delay 12.5 -clock clk_cal [get_ports rst_n]

# Static mode pin
set_input_delay -max 4.0 -clock clk_cal [get_ports mode]
set_input_delay -min 0.0 -clock clk_cal [get_ports mode]

# Comparator decision
# strobe leaves within its 2.5 ns budget below and the latch resolves within 8 ns of it,
# so cmp is valid 10.5 ns after the rising edge. The latch starts to move 0.5 ns after
# the strobe at the earliest.
set_input_delay -max 10.5 -clock clk_cal [get_ports cmp]
set_input_delay -min 0.5 -clock clk_cal [get_ports cmp]

# Outputs into the clkp domain
# clk_cal leaves the divider 0.8 to 1.9 ns after its clk edge and clkp follows clk by 0.2 to
# 0.3 ns, so the next clkp edge can come 1.0 ns after clk_cal. A budget taken from that edge
# would leave only part of a 2.5 ns period. The pattern flop and the delay line's scan
# enables accept the second clkp edge instead, 3.5 ns after clk_cal at the earliest, and
# the compared pattern then still reaches tap 5's drivers about 12 ns ahead of the strobe.
# pat and sce must settle within 2.5 ns of the rising edge (17.5 ns of output delay), which
# leaves 1.0 ns for setup and wiring. strobe and cmp_en get the same budget, so the
# comparator's windows stay within 2.5 ns of the clock.
set_output_delay -max 17.5 -clock clk_cal [get_ports {pat sce strobe cmp_en}]

# Outputs launched on the falling edge
# trim, cal_done, cal_fail, mix and the rising edge of sample get the same 2.5 ns after
# the falling edge, which leaves the trim ladder 7.5 ns to settle before sample ends. The
# delay counts from the next rising edge, so it is 7.5 ns. The falling edge of sample
# leaves on a rising edge and so gets 12.5 ns, far more than its one flop and one gate
# need (2.3 ns at the slow corner).
set_output_delay -max 7.5 -clock clk_cal [get_ports {trim[*] cal_done cal_fail mix sample}]

# Output hold
# Any non-negative delay holds, because the clkp edge that made a clk_cal edge leads it
# by more than 0.5 ns.
set_output_delay -min 0.0 -clock clk_cal [all_outputs]
