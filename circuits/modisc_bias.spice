* modisc_bias: cascoded NMOS mirrors from the 2 uA bench reference

.subckt modisc_bias IBIAS VBN ISNK1 ISNK2 ISNK3 RDY VDD VSS

* reference
* cascoded so the unit sits at Vds near 0.3 V like the OTA tail and the sinks
xref_casc IBIAS vcn ref_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_unit ref_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* sink 1
xsnk1_casc ISNK1 vcn snk1_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnk1_unit snk1_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink 2
xsnk2_casc ISNK2 vcn snk2_mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnk2_unit snk2_mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink 3, trim DAC reference
xsnk3_casc ISNK3 vcn snk3_mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four in series for a quarter of the unit current, widened 9 % to offset the stack's lower current
xsnk3_unit1 snk3_mid VBN snk3_s1 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit2 snk3_s1 VBN snk3_s2 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit3 snk3_s2 VBN snk3_s3 VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94
xsnk3_unit4 snk3_s3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.632 as=0.632 pd=4.94 ps=4.94

* bias-up detector, rdy_sense stays high until a unit at VBN outsinks the weak pull-up
xrdy_unit rdy_sense VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdy_pull rdy_sense VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA, a quarter of the unit

* start-up hold timer
* The hold must outlast the supply ramp as well as the bias, because the outputs come up only with the supply.
* Three trim DAC units (six fingers) from VBPD charge 0.3 pF, about 9 us to the inverter threshold once VBPD is up.
xtim_src tim ISNK3 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=20 nf=6 ad=0.609 as=0.812 pd=5.94 ps=7.92
xtim_rst tim rdy_sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim_cap tim VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* long channel, because tim ramps slowly
xtim_invn tim_n tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtim_invp tim_n tim VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=3.0 ps=3.0
xrdy_invn RDY tim_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdy_invp RDY tim_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends modisc_bias
