* cuasdac calibration comparator

.subckt cuasdac_comp inp inn en sample strobe dec vdd vss

* buffer the controls
xen_inv en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum logic
xen_inp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; twice the nfet for equal edges
xen_bufn en_on en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the input switch gates, static
xen_bufp en_on en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xsample_inv sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 48 um of switch gates
xsample_inp sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nfet
xstrobe_inv strobe_n strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the strobe buffer
xstrobe_inp strobe_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet
xstrobe_bufn clock strobe_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the latch tail and precharge gates
xstrobe_bufp clock strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; twice the nfet

* connect the dac outputs
xswitch_p inp en_on bottom_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 270 ohm at 0.6 V and ss_cold, settles the bottom plate within 20 ns
xswitch_n inn en_on bottom_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as the p side

* sample on the capacitors
xcap_p top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; 6 pF keeps 0.69 of the step against the preamp gate load
xcap_n top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; as the p side

* reset the top plates
xreset_p top_p sample_n common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; common mode only
xreset_n top_n sample_n common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the p side
xequal top_p sample_n top_n vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 400 ohm at ss_cold clears the last step and the precharge kick before sample falls

* switch the bias off with en
* The bias draws about 70 uA from vdd, so it is cut once calibration is done and the mirror
* gate is pulled low to hold both tails off.
xbias_on bias_supply en_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 200 ohm, 15 mV drop at 70 uA
xbias_off mirror en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only discharges the mirror gate

* bias the top plates
xbias_top bias_supply common vss sky130_fd_pr__res_high_po w=0.69 l=30 ; divider at 0.75 vdd, where the pfet switches conduct at ss_cold
xbias_bottom common vss vss sky130_fd_pr__res_high_po w=0.69 l=90 ; three times the top
xbias_cap common vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.8 pF holds the bias while the top plates reset

* mirror the tail currents
xref_res bias_supply mirror vss sky130_fd_pr__res_high_po w=0.69 l=60 ; about 40 uA at tt
xref mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; long for mirror accuracy
xtail1 tail1 mirror vss vss sky130_fd_pr__nfet_01v8 w=75 l=2 ad=21.75 as=21.75 pd=150.58 ps=150.58 ; 7.5 times the reference
xtail2 tail2 mirror vss vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; two and a half times the reference

* amplify in the first stage
xpair1_p amp1_n top_p tail1 vss sky130_fd_pr__nfet_01v8 w=280 l=1.5 ad=81.2 as=81.2 pd=560.58 ps=560.58 ; 420 um2 for 0.23 mV pair mismatch, wide for gm
xpair1_n amp1_p top_n tail1 vss sky130_fd_pr__nfet_01v8 w=280 l=1.5 ad=81.2 as=81.2 pd=560.58 ps=560.58 ; as the p side
xload1_pa vdd amp1_p vss sky130_fd_pr__res_high_po w=2.85 l=88 ; three in parallel give 3.3 kohm at 0.08% mismatch
xload1_pb vdd amp1_p vss sky130_fd_pr__res_high_po w=2.85 l=88 ; second third
xload1_pc vdd amp1_p vss sky130_fd_pr__res_high_po w=2.85 l=88 ; last third
xload1_na vdd amp1_n vss sky130_fd_pr__res_high_po w=2.85 l=88 ; as the p side
xload1_nb vdd amp1_n vss sky130_fd_pr__res_high_po w=2.85 l=88 ; second third
xload1_nc vdd amp1_n vss sky130_fd_pr__res_high_po w=2.85 l=88 ; last third

* amplify in the second stage
xpair2_p amp2_n amp1_p tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; its gate load sets the first stage bandwidth
xpair2_n amp2_p amp1_n tail2 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; as the p side
xload2_p vdd amp2_p vss sky130_fd_pr__res_high_po w=2.85 l=88 ; 10 kohm at a third of the first stage current
xload2_n vdd amp2_n vss sky130_fd_pr__res_high_po w=2.85 l=88 ; as the p side

* decide in the strongarm latch
xlatch_tail latch_tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast discharge at ss_cold
xlatch_ip fall_p amp2_p latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small for low kickback, its offset divides by the preamp gain
xlatch_in fall_n amp2_n latch_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the p side
xlatch_np out_p out_n fall_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xlatch_nn out_n out_p fall_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the p side
xlatch_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regeneration
xlatch_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the p side
xreset_outp out_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within 20 ns
xreset_outn out_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side
xreset_fallp fall_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; removes the memory of the last decision
xreset_falln fall_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side

* sense the latch outputs
xsense_pn set out_p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; same load on both latch outputs in every state
xsense_pp set out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the nfet
xsense_nn clear out_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; as the p side
xsense_np clear out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the p side

* hold the decision
xhold_na1 hold_n set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum, holds a static level
xhold_na2 hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum, holds a static level
xhold_pa1 hold_n set hold_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, four times the nfet for even edges
xhold_pa2 hold_a hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xhold_nb1 hold clear vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum, holds a static level
xhold_nb2 hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; minimum, holds a static level
xhold_pb1 hold clear hold_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, four times the nfet for even edges
xhold_pb2 hold_b hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair

* drive dec
xdec_n dec hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one buf_2 input and wire
xdec_p dec hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nfet

.ends cuasdac_comp
