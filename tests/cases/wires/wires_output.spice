* Test cell of tests/test_wires.py: three res_high_po units from outp to vss at the end of one
* strip, three from outn to vss at the end of another
.subckt wires_output outp outn vss
xp0 outp vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
xp1 outp vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
xp2 outp vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
xn0 outn vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
xn1 outn vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
xn2 outn vss vss sky130_fd_pr__res_high_po w=2.85 l=26.85
.ends wires_output
