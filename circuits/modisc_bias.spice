* modisc_bias: cascoded NMOS mirrors from the 2 uA bench reference

.subckt modisc_bias IBIAS VBN ISNK1 ISNK2 ISNK3 RDY PARK PD MISS BAD VDD VSS

* reference
* cascoded so the unit sits at Vds near 0.3 V like the OTA tail and the sinks
xref_casc IBIAS vcn ref_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 by 4 array for 16 times a unit's area, fingers 9% wider like sink 3's stack so VBN stays a 2 um unit's
xref_a1 ref_mid VBN ref_a1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_a2 ref_a1 VBN ref_a2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_a3 ref_a2 VBN ref_a3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_a4 ref_a3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_b1 ref_mid VBN ref_b1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_b2 ref_b1 VBN ref_b2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_b3 ref_b2 VBN ref_b3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_b4 ref_b3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_c1 ref_mid VBN ref_c1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_c2 ref_c1 VBN ref_c2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_c3 ref_c2 VBN ref_c3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_c4 ref_c3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_d1 ref_mid VBN ref_d1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_d2 ref_d1 VBN ref_d2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_d3 ref_d2 VBN ref_d3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xref_d4 ref_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
* power-down: the reference current is shunted to VSS, which turns every mirror off
xpd_shunt IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 kOhm link from the reference to the VBN pin, carries no DC current
xref_link IBIAS VBN VSS sky130_fd_pr__res_high_po_0p35 l=1
* about 0.7 pF holds VBN against kickback from the OTA tail drains at the clock edges
xvbn_cap VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
xcb_sink bias_p VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA
xcb_diode bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_source vcn bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb_top vcn vcn vcn_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode replica at a quarter of the current
xcb_bottom vcn_mid vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets the unit drains near 0.3 V

* sink 1, VBPL replica
* 4 by 4 array like the reference and the OTA tail
xsnk1_casc ISNK1 vcn snk1_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnk1_a1 snk1_mid VBN snk1_a1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_a2 snk1_a1 VBN snk1_a2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_a3 snk1_a2 VBN snk1_a3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_a4 snk1_a3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_b1 snk1_mid VBN snk1_b1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_b2 snk1_b1 VBN snk1_b2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_b3 snk1_b2 VBN snk1_b3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_b4 snk1_b3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_c1 snk1_mid VBN snk1_c1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_c2 snk1_c1 VBN snk1_c2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_c3 snk1_c2 VBN snk1_c3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_c4 snk1_c3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_d1 snk1_mid VBN snk1_d1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_d2 snk1_d1 VBN snk1_d2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_d3 snk1_d2 VBN snk1_d3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk1_d4 snk1_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94

* sink 2, VREF1 replica at 4 uA
* cascode and array doubled
xsnk2_casc ISNK2 vcn snk2_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnk2_a1 snk2_mid VBN snk2_a1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_a2 snk2_a1 VBN snk2_a2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_a3 snk2_a2 VBN snk2_a3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_a4 snk2_a3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_b1 snk2_mid VBN snk2_b1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_b2 snk2_b1 VBN snk2_b2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_b3 snk2_b2 VBN snk2_b3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_b4 snk2_b3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_c1 snk2_mid VBN snk2_c1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_c2 snk2_c1 VBN snk2_c2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_c3 snk2_c2 VBN snk2_c3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_c4 snk2_c3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_d1 snk2_mid VBN snk2_d1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_d2 snk2_d1 VBN snk2_d2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_d3 snk2_d2 VBN snk2_d3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_d4 snk2_d3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_e1 snk2_mid VBN snk2_e1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_e2 snk2_e1 VBN snk2_e2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_e3 snk2_e2 VBN snk2_e3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_e4 snk2_e3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_f1 snk2_mid VBN snk2_f1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_f2 snk2_f1 VBN snk2_f2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_f3 snk2_f2 VBN snk2_f3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_f4 snk2_f3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_g1 snk2_mid VBN snk2_g1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_g2 snk2_g1 VBN snk2_g2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_g3 snk2_g2 VBN snk2_g3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_g4 snk2_g3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_h1 snk2_mid VBN snk2_h1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_h2 snk2_h1 VBN snk2_h2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_h3 snk2_h2 VBN snk2_h3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xsnk2_h4 snk2_h3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94

* sink 3, trim DAC reference
xsnk3_casc ISNK3 vcn snk3_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sixteen in series for a sixteenth of the unit current, near 125 nA; the DAC's finger count trims the step
xsnk3_unit1 snk3_mid VBN snk3_s1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit2 snk3_s1 VBN snk3_s2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit3 snk3_s2 VBN snk3_s3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit4 snk3_s3 VBN snk3_s4 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit5 snk3_s4 VBN snk3_s5 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit6 snk3_s5 VBN snk3_s6 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit7 snk3_s6 VBN snk3_s7 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit8 snk3_s7 VBN snk3_s8 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit9 snk3_s8 VBN snk3_s9 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit10 snk3_s9 VBN snk3_s10 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit11 snk3_s10 VBN snk3_s11 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit12 snk3_s11 VBN snk3_s12 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit13 snk3_s12 VBN snk3_s13 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit14 snk3_s13 VBN snk3_s14 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit15 snk3_s14 VBN snk3_s15 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit16 snk3_s15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94

* start-up hold timer
* The hold must outlast the supply ramp as well as the bias, because the outputs come up only with the supply.
* A long PMOS at the VBPL replica's gate (about 70 nA) conducts only once the sinks work, and takes 1 pF from 0 to
* the inverter threshold in about 15 us. The SC CMFB takes the outputs up in about 10 us from the end of the ramp.
xtim_src tim ISNK1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtim_cap tim VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xheld_n held tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, tim ramps slowly
xheld_p held tim VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=3.0 ps=3.0
xrdy_n RDY held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy_p RDY held VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PARK ends at a lower threshold than RDY, about 4 us earlier
xpark_n parked tim VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark_p parked tim VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkb_n parkb parked VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xparkb_p parkb parked VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_on PARK parkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_op PARK parkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer re-arm
* Power-down, a missing clock or the brown-out detector's supply bad empties tim. Long channels keep their
* leakage far below the timer's 70 nA at ff and 100 C.
xrearm_pd tim PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm_miss tim MISS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrearm_bad tim BAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim reference kick
* The DAC's gates load ISNK3 with about 12 pF, which 125 nA slews in 80 us, and the first stage's common mode
* moves with the DAC current. While held, a unit pulls ISNK3 down until a sense device at ISNK3 outdrives about
* 60 nA, some 25 mV short of the reference's own level.
xks_sense ksense ISNK3 VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=5 nf=30 ad=3.045 as=3.248 pd=29.7 ps=31.68 $ about 120 reference fingers
* two in series, because a single 0.42 by 20 um NMOS at VBN stopped the supply-ramp operating point at ss
xks_load1 ksense VBN ks_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xks_load2 ks_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkg_na kgate ksense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkg_nb kgate RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkg_pa kg_mid ksense VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkg_pb kgate RDY kg_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_unit kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick_switch ISNK3 kgate kick VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends modisc_bias
