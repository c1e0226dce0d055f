* Filter capacitors of both halves, typed out by scripts/caparray.tcl

.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
* Units of about 249 fF (11 um square) so that every ratio is a count and the cap corner's edge shift cancels.
* The bottom plate goes to the driven side of each capacitor, so its substrate capacitance loads a low-impedance node.
* VCM carries only the layout's dummy units.

* cin P, 2 units
xcin_p1 SP AP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin_p2 SP AP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cd P, 2 units
xcd_p1 SP BP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcd_p2 SP BP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ckeep P, 1 units
xckeep_p1 XP KP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cdump P, 7 units
xcdump_p1 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p2 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p3 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p4 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p5 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p6 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_p7 SP DP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cint P, 20 units
xcint_p1 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p2 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p3 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p4 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p5 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p6 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p7 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p8 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p9 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p10 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p11 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p12 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p13 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p14 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p15 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p16 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p17 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p18 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p19 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_p20 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cin N, 2 units
xcin_n1 SN AN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcin_n2 SN AN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cd N, 2 units
xcd_n1 SN BN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcd_n2 SN BN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* ckeep N, 1 units
xckeep_n1 XN KN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cdump N, 7 units
xcdump_n1 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n2 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n3 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n4 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n5 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n6 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcdump_n7 SN DN sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* cint N, 20 units
xcint_n1 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n2 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n3 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n4 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n5 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n6 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n7 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n8 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n9 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n10 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n11 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n12 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n13 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n14 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n15 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n16 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n17 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n18 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n19 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcint_n20 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends modisc_caparray
