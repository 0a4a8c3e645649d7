* Test cell of tests/test_wires.py: two tap drivers whose sources share a vrefn rail
.subckt wires_rail vrefn d0a d1a g vss
xm0 d0a g vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm1 d1a g vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends wires_rail
