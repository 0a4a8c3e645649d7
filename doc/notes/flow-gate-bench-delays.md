# Flop delays in the gate-level bench

The controller testbench checks that `trim`, `cal_done` and `cal_fail` move exactly on a falling `clk_cal` edge, and it reads the outputs 1 ns after every edge and after reset is asserted. The kit's functional cell models delay every flop by `UNIT_DELAY` and no gate at all. With `-DUNIT_DELAY=#1`, every register output moves 1 ns after its edge, and the synthesised netlist failed 372 checks. All of them concern the time of an edge or the read 1 ns after one, and no search code or final trim was wrong.

Fix: `tb/run_logic.sh`, given a netlist, defines `UNIT_DELAY` as empty, so the flops switch in zero time as in the RTL, and the testbench's checks are unchanged. The bench runs on the synthesised netlist (`1_2_yosys.v`), which has no clock tree. The final netlist (`6_final.v`) also passed in a one-off run, but in zero time its clock buffers can let a flop take its neighbour's new value on the same edge, so it is not used for this bench.
