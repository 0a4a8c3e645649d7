# Missing d_cosim output node

A variant of `tests/cosim/cosim_map.sp` that listed only 13 output nodes for the 14-bit wrapper, as the whole macro's netlist does before `cal_fail` is wired, still ran to the end. ngspice printed only `mismatched XSPICE/co-simulator output counts: 13/14`, mapped the 13 nodes from the MSB and dropped `cal_fail`.

Fix: the port-map deck checks every bit against a known pattern and runs a second calibration in which `cal_fail` stays low while `cal_done` rises, so a missing or swapped node shows as map errors. Every netlist that instantiates the controller must list `cal_fail_d` last in its output vector.
