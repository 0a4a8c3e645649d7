* cuasdac calibration clock divider

.subckt cuasdac_clkdiv clk rst_n clk_cal vdd vss

* ripple divide-by-8, each stage clocked by the complement of the one before
* The divider is held in reset with the logic, so clk_cal starts with a known phase.
xf0 clk q0b rst_n vss vss vdd vdd q0 q0b sky130_fd_sc_hd__dfrbp_1
xf1 q0b q1b rst_n vss vss vdd vdd q1 q1b sky130_fd_sc_hd__dfrbp_1
xf2 q1b q2b rst_n vss vss vdd vdd q2 q2b sky130_fd_sc_hd__dfrbp_1

* buffer to the logic's clock pin
xb q2 vss vss vdd vdd clk_cal sky130_fd_sc_hd__buf_2
.ends cuasdac_clkdiv
