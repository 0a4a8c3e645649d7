* cuasdac top level

* Datapath: clock buffer, delay line, taps and core
.subckt cuasdac_datapath clk din mix sce pat trim0 trim1 trim2 trim3 trim4 trim5 outp outn
+ vrefp vrefn clkp vdd vss
xclk clk clkp clkn vdd vss cuasdac_clkbuf
xdelay din clkp sce pat q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss cuasdac_delay

* taps
xtap0 q0 clkp clkn mix g0a g0b vdd vss cuasdac_tap
xtap1 q1 clkp clkn mix g1a g1b vdd vss cuasdac_tap
xtap2 q2 clkp clkn mix g2a g2b vdd vss cuasdac_tap
xtap3 q3 clkp clkn mix g3a g3b vdd vss cuasdac_tap
xtap4 q4 clkp clkn mix g4a g4b vdd vss cuasdac_tap
xtap5 q5 clkp clkn mix g5a g5b vdd vss cuasdac_tap
xtap6 q6 clkp clkn mix g6a g6b vdd vss cuasdac_tap
xtap7 q7 clkp clkn mix g7a g7b vdd vss cuasdac_tap
xtap8 q8 clkp clkn mix g8a g8b vdd vss cuasdac_tap
xtap9 q9 clkp clkn mix g9a g9b vdd vss cuasdac_tap
xtap10 q10 clkp clkn mix g10a g10b vdd vss cuasdac_tap
xtap11 q11 clkp clkn mix g11a g11b vdd vss cuasdac_tap

* core
xcore g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b g9a g9b g10a g10b
+ g11a g11b trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd vss cuasdac_core
.ends cuasdac_datapath

* Whole macro: datapath, calibration clock, comparator and controller
.subckt cuasdac clk din mode rst_n cal_done cal_fail trim0 trim1 trim2 trim3 trim4 trim5 outp outn
+ vrefp vrefn vdd vss
xdatapath clk din mix sce pat trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn clkp
+ vdd vss cuasdac_datapath
xdivider clkp reset_n clk_cal vdd vss cuasdac_clkdiv
xcomparator outp outn cmp_en sample strobe decision vdd vss cuasdac_comp

* input buffers
xbreset rst_n vss vss vdd vdd reset_n sky130_fd_sc_hd__buf_2
xbmode mode vss vss vdd vdd mode_a sky130_fd_sc_hd__buf_2
xbdecision decision vss vss vdd vdd decision_a sky130_fd_sc_hd__buf_2

* controller through d_cosim
* One bridge threshold at vdd/2, because an unknown band between two thresholds makes
* every clock edge count twice in the logic.
abridge_in [mode_a decision_a reset_n clk_cal] [mode_d cmp_d reset_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
acontroller [mode_d cmp_d reset_d clk_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d sce_d pat_d sample_d strobe_d cmp_en_d
+ cal_done_d mix_d cal_fail_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal/cuasdac_cal_cosim"]
+ delay=100p
abridge_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d sce_d pat_d sample_d strobe_d
+ cmp_en_d cal_done_d mix_d cal_fail_d] [trim5_b trim4_b trim3_b trim2_b trim1_b trim0_b sce_b
+ pat_b sample_b strobe_b cmp_en_b cal_done_b mix_b cal_fail_b] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* output buffers
xbtrim0 trim0_b vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_b vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_b vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbtrim3 trim3_b vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbtrim4 trim4_b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbtrim5 trim5_b vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbsce sce_b vss vss vdd vdd sce sky130_fd_sc_hd__buf_2
xbpat pat_b vss vss vdd vdd pat sky130_fd_sc_hd__buf_2
xbsample sample_b vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbstrobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xbcmp_en cmp_en_b vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbcal_done cal_done_b vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xbcal_fail cal_fail_b vss vss vdd vdd cal_fail sky130_fd_sc_hd__buf_2
* mode reaches all twelve taps, so it gets a stronger buffer
xbmix mix_b vss vss vdd vdd mix sky130_fd_sc_hd__buf_4

* estimated wire loads: control lines from the logic to the datapath and comparator
cwsce sce vss 30f
cwpat pat vss 10f
cwmix mix vss 40f
cwsample sample vss 10f
cwstrobe strobe vss 10f
.ends cuasdac
