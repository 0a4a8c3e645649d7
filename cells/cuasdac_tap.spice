* cuasdac tap cell

.subckt cuasdac_tap d clkp clkn mix ga gb vdd vss

* complement of the flop output, ahead of the latches so it has half a period to settle
xmip db d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, only feeds two latch inputs
xmin db d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet for equal edges

* retiming latches, transparent while clk is low
* Two equal latches on d and db give q and qb one TG and one inverter after the edge,
* so the two predriver chains start without skew.
xm1tn d clkn x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; two squares, passes the bit well within half a period
xm1tp d clkp x1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; twice the nfet for equal edges
xm1ip qb x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives two mux gates and the keeper
xm1in qb x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet for equal edges
* weak clocked feedback holds x1 while clk is high
xm1fp1 f1p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the keeper must lose to the input gate
xm1fp2 x1 clkn f1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum keeper
xm1fn2 x1 clkp f1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum keeper
xm1fn1 f1n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum keeper

xm2tn db clkn x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches latch 1
xm2tp db clkp x2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; matches latch 1
xm2ip q x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches latch 1
xm2in q x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches latch 1
xm2fp1 f2p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches latch 1
xm2fp2 x2 clkn f2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches latch 1
xm2fn2 x2 clkp f2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches latch 1
xm2fn1 f2n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches latch 1

* mode select: sa = NAND(mix, clkn), sc = NOR(mixb, clkp)
* In mixing mode sa follows clkp and sc follows clkn one gate later, about the latch's own
* delay, so the mux switches with the latch output and the XNOR glitch stays short.
xmxp mixb mix vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; static mode inverter, minimum
xmxn mixb mix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static mode inverter, minimum
xmnap1 sa mix vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up, edge near the latch delay
xmnap2 sa clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up on the clock
xmnan1 sa mix nas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two nfets in series, doubled
xmnan2 nas clkn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series partner
xmnop1 nos mixb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two pfets in series, doubled
xmnop2 sc clkp nos vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series partner on the clock
xmnon1 sc mixb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR pull-down
xmnon2 sc clkp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NOR pull-down on the clock

* XNOR mux: m = sa ? q : qb and mb = sa ? qb : q
xmm1n q sa m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mux pass gate into the first predriver stage
xmm1p q sc m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xmm2n qb sc m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the other pass gate
xmm2p qb sa m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the other pass gate
xmm3n qb sa mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the m mux
xmm3p qb sc mb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of the m mux
xmm4n q sc mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror of the m mux
xmm4p q sa mb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of the m mux

* predrivers, fan-out of four up to the 1 pF gate of a nine-unit driver
* Three stages invert, so the driver output follows m.
xmpa1p pa1 m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first stage, light load on the mux
xmpa1n pa1 m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet
xmpa2p pa2 pa1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four times the first stage
xmpa2n pa2 pa1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the pfet
xmpa3p ga pa2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um in all, four times again, near 150 ps edges into 1 pF
xmpa3n ga pa2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um in all, half the pfet

xmpb1p pb1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the a chain
xmpb1n pb1 mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the a chain
xmpb2p pb2 pb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the a chain
xmpb2n pb2 pb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the a chain
xmpb3p gb pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches the a chain
xmpb3n gb pb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the a chain

* estimated wire loads: predriver outputs run to the core
cwa ga vss 20f
cwb gb vss 20f
.ends cuasdac_tap
