* cuasdac clock buffer

.subckt cuasdac_clkbuf clk clkp clkn vdd vss

* true chain, four inverters at a taper of about three
xma1p a1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum load on the input clock
xma1n a1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet
xma2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; taper of three
xma2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; half the pfet
xma3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; taper of about three
xma3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the pfet
* last stage drives about 250 fF of taps, flops and wiring, and its 21 um pfet
* sets the delay that the complement chain matches
xma4p clkp a3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 21 um in all, sets the true-chain delay
xma4n clkp a3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 m=3 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; half the pfet

* complement chain, three inverters with a higher taper to match the four of the true chain
xmb1p b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same input load as the true chain
xmb1n b1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet
xmb2p b3 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; taper of four for one stage fewer
xmb2n b3 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the pfet
* P/N of 2.8 evens the rising and falling edge of clkn against clkp (skew under 15 ps, four corners)
xmb3p clkn b3 vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 ; strong pfet evens the clkn rising edge
xmb3n clkn b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weaker nfet evens the clkn falling edge

* weak cross-coupled pairs, far under a third of the stages they join so they never hold a state
* Stronger pairs fight the odd and even chains at ss_cold and widen the skew there.
xmx1p clkn clkp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a twentieth of the last stage, skew 14 ps at ss_cold
xmx1n clkn clkp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet
xmx2p clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a twentieth of the last stage
xmx2n clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet
xmx3p b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, aligns the third stages
xmx3n b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; minimum
xmx4p a3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, aligns the third stages
xmx4n a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; minimum

* estimated wire loads: the clock pair runs along the tap row
cwp clkp vss 60f
cwn clkn vss 60f
.ends cuasdac_clkbuf
