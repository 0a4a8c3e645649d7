* cuasdac delay line

.subckt cuasdac_delay din clk sce pat q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss

* pattern bits: taps 0 to 4 high, 7 to 11 low, 5 and 6 from pat
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* retime the pattern bit on clk
* pat comes from the clk_cal domain, up to 1.5 ns after clk. Registered once here, with Q to
* flop 5 and Q_N to flop 6, taps 5 and 6 always load complementary bits on the same edge.
xfpat clk pat vss vss vdd vdd pat5 pat6 sky130_fd_sc_hd__dfxbp_1

* scan flops; sce high reloads the pattern every clock
xf0 clk din hi sce vss vss vdd vdd q0 sky130_fd_sc_hd__sdfxtp_1
xf1 clk q0 hi sce vss vss vdd vdd q1 sky130_fd_sc_hd__sdfxtp_1
xf2 clk q1 hi sce vss vss vdd vdd q2 sky130_fd_sc_hd__sdfxtp_1
xf3 clk q2 hi sce vss vss vdd vdd q3 sky130_fd_sc_hd__sdfxtp_1
xf4 clk q3 hi sce vss vss vdd vdd q4 sky130_fd_sc_hd__sdfxtp_1
xf5 clk q4 pat5 sce vss vss vdd vdd q5 sky130_fd_sc_hd__sdfxtp_1
xf6 clk q5 pat6 sce vss vss vdd vdd q6 sky130_fd_sc_hd__sdfxtp_1
xf7 clk q6 lo sce vss vss vdd vdd q7 sky130_fd_sc_hd__sdfxtp_1
xf8 clk q7 lo sce vss vss vdd vdd q8 sky130_fd_sc_hd__sdfxtp_1
xf9 clk q8 lo sce vss vss vdd vdd q9 sky130_fd_sc_hd__sdfxtp_1
xf10 clk q9 lo sce vss vss vdd vdd q10 sky130_fd_sc_hd__sdfxtp_1
xf11 clk q10 lo sce vss vss vdd vdd q11 sky130_fd_sc_hd__sdfxtp_1

* estimated wire loads: each output runs to its tap and the next flop
cw0 q0 vss 10f
cw1 q1 vss 10f
cw2 q2 vss 10f
cw3 q3 vss 10f
cw4 q4 vss 10f
cw5 q5 vss 10f
cw6 q6 vss 10f
cw7 q7 vss 10f
cw8 q8 vss 10f
cw9 q9 vss 10f
cw10 q10 vss 10f
cw11 q11 vss 10f
.ends cuasdac_delay
