* MODISC two-stage fully differential Miller OTA

.subckt modisc_ota VIP VIM VOP VON O1A O1B CMC CML VBN VBPL VREF1 VDD VSS

* input pair and tail
* 80 um2 per device: 0.53 mV of pair threshold spread, about 3 mV of the filter's untrimmed offset sigma
xinp O1A VIP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinm O1B VIM TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two bias units, 4 uA, each a 4 by 4 array like ISNK1, because the tail-to-ISNK1 ratio sets the first-stage CM
xtail_a1 TAIL VBN tail_a1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_a2 tail_a1 VBN tail_a2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_a3 tail_a2 VBN tail_a3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_a4 tail_a3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_b1 TAIL VBN tail_b1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_b2 tail_b1 VBN tail_b2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_b3 tail_b2 VBN tail_b3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_b4 tail_b3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_c1 TAIL VBN tail_c1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_c2 tail_c1 VBN tail_c2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_c3 tail_c2 VBN tail_c3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_c4 tail_c3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_d1 TAIL VBN tail_d1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_d2 tail_d1 VBN tail_d2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_d3 tail_d2 VBN tail_d3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_d4 tail_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_e1 TAIL VBN tail_e1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_e2 tail_e1 VBN tail_e2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_e3 tail_e2 VBN tail_e3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_e4 tail_e3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_f1 TAIL VBN tail_f1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_f2 tail_f1 VBN tail_f2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_f3 tail_f2 VBN tail_f3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_f4 tail_f3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_g1 TAIL VBN tail_g1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_g2 tail_g1 VBN tail_g2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_g3 tail_g2 VBN tail_g3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_g4 tail_g3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_h1 TAIL VBN tail_h1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_h2 tail_h1 VBN tail_h2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_h3 tail_h2 VBN tail_h3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xtail_h4 tail_h3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94

* first-stage loads, 1.84 uA each
* Each is two fingers in series like a VBPL replica branch, 68 um2 in all at W/L 4: the loads reach the input
* at 0.53 of their threshold error, and at 16 um2 they gave near half of the untrimmed offset's variance.
* 17 um against the replica's 8.8 um: at the 16.2 um that 1.84 of a branch's 1 uA would give (the trim DAC feeds
* 160 nA into each side), the first-stage common mode sat 6.7 mV below VREF1 and the OTA drew 1.4 uA more at tt;
* 17 um restores the 3 mV and 34.7 uA of the single-finger loads.
xloada1 O1A CML loada_m VDD sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloada2 loada_m CML VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloadb1 O1B CML loadb_m VDD sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloadb2 loadb_m CML VDD VDD sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58

* second stage, 14 uA each
* six fingers near weak inversion for gm, 9.4 um2 each for matching
* 9.4 um against the earlier 8 um: 17% more current and gm moved the second pole out, for 4.3 degrees more phase-2
* margin at ff_hot on schematics (64.6 to 68.9) at 4.3 uA more supply current
* Low-threshold, so the first stage sits about 0.68 V below VDD at ss and 0 C in place of 1.12 V. With standard
* drivers the input pair left saturation near 1.5 V, and the phase-2 loop gain fell to 35 dB at 1.40 V.
xdrvp1 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvp2 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvp3 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvp4 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvp5 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvp6 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn1 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn2 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn3 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn4 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn5 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
xdrvn6 VON O1B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.4 l=1 ad=2.726 as=2.726 pd=19.38 ps=19.38
* six sinks, 14 uA at CMC = VBN
* 1.8 um for 12 uA, because at a 0.9 V drain a finger carries about 8% more than the 0.3 V bias units, scaled with
* the drivers to 2.1 um
xsinkp1 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkp2 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkp3 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkp4 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkp5 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkp6 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn1 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn2 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn3 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn4 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn5 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xsinkn6 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.609 as=0.609 pd=4.78 ps=4.78

* Miller compensation
* about 20 kohm, left-half-plane zero near the second pole, which the drivers' gate area lowered
* 19 um against the earlier 17 um: from 17 to 25 um each 4 um added 2 to 4 degrees of phase-2 margin at every corner
* on schematics, but slowed phase 1's step; at 21 um with the 14 uA second stage, phase 1 at ss_cold was left 0.087%
* short after 450 ns, against 0.068% at 19 um, on schematics
xrzp O1A ZA VSS sky130_fd_pr__res_high_po_0p35 l=19
xrzn O1B ZB VSS sky130_fd_pr__res_high_po_0p35 l=19
* 0.98 pF for a GBW near 7 MHz, bottom plates on the outputs
xccp ZA VOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn ZB VON sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias replicas, fed 2 uA (VBPL) and 4 uA (VREF1) by the bias block
* four load-length fingers, two in series, at a load's density
xrepl_a1 VBPL VBPL repl_a1 VDD sky130_fd_pr__pfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrepl_a2 repl_a1 VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrepl_b1 VBPL VBPL repl_b1 VDD sky130_fd_pr__pfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrepl_b2 repl_b1 VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
* eight driver-length fingers, two in series, for 4 uA, a third of a side's current
* 10 um against the drivers' 8 um, because drain-induced barrier lowering lets a low-threshold driver at a 0.9 V
* drain carry 2.4 times an 8 um series pair's current, not 2. With 8 um fingers CMC sat 17 to 22 mV above VBN, and
* at 9.6 um X's common mode still drifted by 2.6 mV at the end of the power-down bench at tt.
xrep2_a1 VREF1 VREF1 rep2_a1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_a2 rep2_a1 VREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_b1 VREF1 VREF1 rep2_b1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_b2 rep2_b1 VREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_c1 VREF1 VREF1 rep2_c1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_c2 rep2_c1 VREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_d1 VREF1 VREF1 rep2_d1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrep2_d2 rep2_d1 VREF1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends modisc_ota
