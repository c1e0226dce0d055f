* Split-capacitor array with a = 1/80, Cin/Cd = 1 and three units from XP to VCM, one unit a line
.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
xa1 SP AP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xa2 SP AP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb1 SP BP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb2 BP SP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xk1 XP KP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd1 SP DP sky130_fd_pr__cap_mim_m3_1 w=7
+ l=7
xd2 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd3 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd4 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd5 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd6 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd7 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi1 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi2 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi3 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi4 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi5 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi6 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi7 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi8 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi9 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi10 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi11 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi12 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi13 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi14 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi15 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi16 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi17 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi18 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi19 YP OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xi20 OUTP YP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xx1 XP VCM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xx2 VCM XP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xx3 XP VCM sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends modisc_caparray
