* Filter capacitors of both halves, typed out by scripts/caparray.tcl (split 4/1/7/40, 8 um unit)

.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
* Units of about 133 fF (8 um square) so that every ratio is a count and the cap corner's edge shift cancels.
* The bottom plate goes to the driven side of each capacitor, so its substrate capacitance loads a low-impedance node.
* VCM carries only the layout's dummy units.

* cin P, 4 units
xcin_p1 SP AP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_p2 SP AP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_p3 SP AP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_p4 SP AP sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cd P, 4 units
xcd_p1 SP BP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_p2 SP BP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_p3 SP BP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_p4 SP BP sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ckeep P, 1 units
xckeep_p1 XP KP sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cdump P, 7 units
xcdump_p1 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p2 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p3 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p4 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p5 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p6 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_p7 SP DP sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cint P, 40 units
xcint_p1 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p2 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p3 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p4 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p5 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p6 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p7 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p8 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p9 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p10 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p11 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p12 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p13 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p14 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p15 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p16 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p17 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p18 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p19 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p20 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p21 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p22 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p23 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p24 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p25 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p26 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p27 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p28 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p29 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p30 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p31 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p32 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p33 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p34 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p35 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p36 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p37 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p38 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p39 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_p40 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cin N, 4 units
xcin_n1 SN AN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_n2 SN AN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_n3 SN AN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcin_n4 SN AN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cd N, 4 units
xcd_n1 SN BN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_n2 SN BN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_n3 SN BN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcd_n4 SN BN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ckeep N, 1 units
xckeep_n1 XN KN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cdump N, 7 units
xcdump_n1 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n2 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n3 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n4 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n5 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n6 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcdump_n7 SN DN sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cint N, 40 units
xcint_n1 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n2 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n3 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n4 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n5 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n6 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n7 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n8 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n9 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n10 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n11 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n12 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n13 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n14 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n15 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n16 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n17 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n18 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n19 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n20 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n21 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n22 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n23 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n24 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n25 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n26 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n27 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n28 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n29 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n30 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n31 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n32 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n33 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n34 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n35 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n36 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n37 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n38 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n39 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcint_n40 YN OUTN sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends modisc_caparray
