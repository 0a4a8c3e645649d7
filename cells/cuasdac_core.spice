* cuasdac resistor core

* One res_high_po unit: w = 2.85 um keeps the centre-pair mismatch under 0.5 % (3 sigma),
* l = 26.85 um gives Ru = 3.2 kohm at tt, so K = 64 units make 50 ohm a side.
.subckt cuasdac_unit a b sub
xr a b sub sky130_fd_pr__res_high_po w=2.85 l=26.85 ; 2.85 um wide for matching, 26.85 um long for 3.2 kohm
.ends cuasdac_unit

* Tap legs of 1 to 9 units, every unit its own instance
.subckt cuasdac_leg1 drv out sub
xu0 drv out sub cuasdac_unit
.ends cuasdac_leg1

.subckt cuasdac_leg2 drv out sub
xu0 drv out sub cuasdac_unit
xu1 drv out sub cuasdac_unit
.ends cuasdac_leg2

.subckt cuasdac_leg5 drv out sub
xu0 drv out sub cuasdac_unit
xu1 drv out sub cuasdac_unit
xu2 drv out sub cuasdac_unit
xu3 drv out sub cuasdac_unit
xu4 drv out sub cuasdac_unit
.ends cuasdac_leg5

.subckt cuasdac_leg6 drv out sub
xu0 drv out sub cuasdac_unit
xu1 drv out sub cuasdac_unit
xu2 drv out sub cuasdac_unit
xu3 drv out sub cuasdac_unit
xu4 drv out sub cuasdac_unit
xu5 drv out sub cuasdac_unit
.ends cuasdac_leg6

.subckt cuasdac_leg9 drv out sub
xu0 drv out sub cuasdac_unit
xu1 drv out sub cuasdac_unit
xu2 drv out sub cuasdac_unit
xu3 drv out sub cuasdac_unit
xu4 drv out sub cuasdac_unit
xu5 drv out sub cuasdac_unit
xu6 drv out sub cuasdac_unit
xu7 drv out sub cuasdac_unit
xu8 drv out sub cuasdac_unit
.ends cuasdac_leg9

* Driver between the references, n-well on Vref+
* Per unit: pfet 4 x 14 um (about 4 % of Ru at tt, 6.5 % at ss_cold with |Vgs| = 1.2 V),
* nfet 2 x 6 um (about 2 % of Ru). Widths scale with the tap weight through m.
.subckt cuasdac_driver g drv rp rn sub units=1
xmp drv g rp rp sky130_fd_pr__pfet_01v8 w=14 l=0.15 m={4*units} ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 4 x 14 um a unit, about 4 % of Ru at tt
xmn drv g rn sub sky130_fd_pr__nfet_01v8 w=6 l=0.15 m={2*units} ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 x 6 um a unit, about 2 % of Ru
.ends cuasdac_driver

* Trim bit: tap 5 data when the code bit is 1, its complement when 0
.subckt cuasdac_trim_bit code same other drv rp rn vdd vss
* select inverters, minimum size, static after calibration
xmcp codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, static after calibration
xmcn codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static after calibration
* transmission-gate mux on the two gate nodes of tap 5, small to keep their load low
xmts0 same code sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light load on the tap 5 gate
xmtp0 same codeb sel vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
xmts1 other codeb sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xmtp1 other code sel vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nfet
* two buffer stages restore the edge; the bit driver then inverts like the tap drivers
xmb1p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the edge after the mux
xmb1n selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; half the pfet
xmb2p gate selb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 ; the widest single finger of the cell, so the ladder settles well inside a symbol
xmb2n gate selb vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=6.98 ps=6.98 ; likewise
* bit driver into a 6.4 kohm leg, pfet and nfet each about 2 % of the leg
xmdp drv gate rp rp sky130_fd_pr__pfet_01v8 w=14 l=0.15 m=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 56 um, about 2 % of the 6.4 kohm leg like the nfet, which keeps the middle trim step positive at every corner
xmdn drv gate rn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6 um, about 2 % of the leg
.ends cuasdac_trim_bit

* Copy of a tap 5 gate line for the twelve trim multiplexers
* Its small input is the only load that the trim puts on tap 5's gate line. Tap 6's gate
* lines carry one as a dummy, so that the centre pair's gate lines are loaded alike.
.subckt cuasdac_gate_copy in out vdd vss
xm1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 5 fF on the gate line
xm1n mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pfet
xm2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 ; the widest single finger that the cell's column holds, for 170 fF of line
xm2n out mid vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=6.98 ps=6.98 ; likewise, the bit cells follow tap 5 about 1 ns late with 2 um
.ends cuasdac_gate_copy

* R-2R trim ladder of unit resistors for one output side
* The ladder sees R = Ru at its output and four more units join it to the output, so
* 16 kohm in all carries +-0.2 unit (+-2.2 % of h5) at a constant source impedance.
.subckt cuasdac_trim_side c0 c1 c2 c3 c4 c5 same other out rp rn vdd vss
xb0 c0 same other d0 rp rn vdd vss cuasdac_trim_bit
xb1 c1 same other d1 rp rn vdd vss cuasdac_trim_bit
xb2 c2 same other d2 rp rn vdd vss cuasdac_trim_bit
xb3 c3 same other d3 rp rn vdd vss cuasdac_trim_bit
xb4 c4 same other d4 rp rn vdd vss cuasdac_trim_bit
xb5 c5 same other d5 rp rn vdd vss cuasdac_trim_bit

* termination and legs of 2 Ru
xt0 rn t0 vss cuasdac_unit
xt1 t0 n0 vss cuasdac_unit
xl0a d0 l0 vss cuasdac_unit
xl0b l0 n0 vss cuasdac_unit
xl1a d1 l1 vss cuasdac_unit
xl1b l1 n1 vss cuasdac_unit
xl2a d2 l2 vss cuasdac_unit
xl2b l2 n2 vss cuasdac_unit
xl3a d3 l3 vss cuasdac_unit
xl3b l3 n3 vss cuasdac_unit
xl4a d4 l4 vss cuasdac_unit
xl4b l4 n4 vss cuasdac_unit
xl5a d5 l5 vss cuasdac_unit
xl5b l5 n5 vss cuasdac_unit

* series Ru between nodes
xs0 n0 n1 vss cuasdac_unit
xs1 n1 n2 vss cuasdac_unit
xs2 n2 n3 vss cuasdac_unit
xs3 n3 n4 vss cuasdac_unit
xs4 n4 n5 vss cuasdac_unit

* four series units to the output
xo0 n5 o1 vss cuasdac_unit
xo1 o1 o2 vss cuasdac_unit
xo2 o2 o3 vss cuasdac_unit
xo3 o3 out vss cuasdac_unit
.ends cuasdac_trim_side

* Core: 24 drivers, the unit array and the trim of tap 5
.subckt cuasdac_core g0a g0b g1a g1b g2a g2b g3a g3b g4a g4b g5a g5b g6a g6b g7a g7b g8a g8b
+ g9a g9b g10a g10b g11a g11b trim0 trim1 trim2 trim3 trim4 trim5 outp outn vrefp vrefn vdd vss

* tap drivers; side a drives Vref+ for a one on a positive tap
xd0a g0a d0a vrefp vrefn vss cuasdac_driver units=1
xd0b g0b d0b vrefp vrefn vss cuasdac_driver units=1
xd1a g1a d1a vrefp vrefn vss cuasdac_driver units=2
xd1b g1b d1b vrefp vrefn vss cuasdac_driver units=2
xd2a g2a d2a vrefp vrefn vss cuasdac_driver units=5
xd2b g2b d2b vrefp vrefn vss cuasdac_driver units=5
xd3a g3a d3a vrefp vrefn vss cuasdac_driver units=6
xd3b g3b d3b vrefp vrefn vss cuasdac_driver units=6
xd4a g4a d4a vrefp vrefn vss cuasdac_driver units=9
xd4b g4b d4b vrefp vrefn vss cuasdac_driver units=9
xd5a g5a d5a vrefp vrefn vss cuasdac_driver units=9
xd5b g5b d5b vrefp vrefn vss cuasdac_driver units=9
xd6a g6a d6a vrefp vrefn vss cuasdac_driver units=9
xd6b g6b d6b vrefp vrefn vss cuasdac_driver units=9
xd7a g7a d7a vrefp vrefn vss cuasdac_driver units=9
xd7b g7b d7b vrefp vrefn vss cuasdac_driver units=9
xd8a g8a d8a vrefp vrefn vss cuasdac_driver units=6
xd8b g8b d8b vrefp vrefn vss cuasdac_driver units=6
xd9a g9a d9a vrefp vrefn vss cuasdac_driver units=5
xd9b g9b d9b vrefp vrefn vss cuasdac_driver units=5
xd10a g10a d10a vrefp vrefn vss cuasdac_driver units=2
xd10b g10b d10b vrefp vrefn vss cuasdac_driver units=2
xd11a g11a d11a vrefp vrefn vss cuasdac_driver units=1
xd11b g11b d11b vrefp vrefn vss cuasdac_driver units=1

* unit array; negative taps (0 3 4 7 8 11) swap their sides
xa0a d0a outn vss cuasdac_leg1
xa0b d0b outp vss cuasdac_leg1
xa1a d1a outp vss cuasdac_leg2
xa1b d1b outn vss cuasdac_leg2
xa2a d2a outp vss cuasdac_leg5
xa2b d2b outn vss cuasdac_leg5
xa3a d3a outn vss cuasdac_leg6
xa3b d3b outp vss cuasdac_leg6
xa4a d4a outn vss cuasdac_leg9
xa4b d4b outp vss cuasdac_leg9
xa5a d5a outp vss cuasdac_leg9
xa5b d5b outn vss cuasdac_leg9
xa6a d6a outp vss cuasdac_leg9
xa6b d6b outn vss cuasdac_leg9
xa7a d7a outn vss cuasdac_leg9
xa7b d7b outp vss cuasdac_leg9
xa8a d8a outn vss cuasdac_leg6
xa8b d8b outp vss cuasdac_leg6
xa9a d9a outp vss cuasdac_leg5
xa9b d9b outn vss cuasdac_leg5
xa10a d10a outp vss cuasdac_leg2
xa10b d10b outn vss cuasdac_leg2
xa11a d11a outn vss cuasdac_leg1
xa11b d11b outp vss cuasdac_leg1

* tap 5's data for the trim, and the same load on tap 6's gate lines
xc5a g5a t5a vdd vss cuasdac_gate_copy
xc5b g5b t5b vdd vss cuasdac_gate_copy
xc6a g6a t6a vdd vss cuasdac_gate_copy
xc6b g6b t6b vdd vss cuasdac_gate_copy

* trim ladders beside tap 5, one a side
xtp trim0 trim1 trim2 trim3 trim4 trim5 t5a t5b outp vrefp vrefn vdd vss cuasdac_trim_side
xtn trim0 trim1 trim2 trim3 trim4 trim5 t5b t5a outn vrefp vrefn vdd vss cuasdac_trim_side

* reference decoupling, stacked MIM above the array and drivers
* About 0.35 nF holds the core's Vref+ within a few mV when all 64 units of a side switch at
* once in mixing mode. The rails' own resistance is estimated at the level above.
xcdec1 vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=96 ; 16 columns by 6 rows on metal 3 and 4, clear of the output exit and the rails
xcdec2 vrefn vrefp sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=96 ; 96 x 1.82 pF on metal 4 and 5, stacked on the first
.ends cuasdac_core
