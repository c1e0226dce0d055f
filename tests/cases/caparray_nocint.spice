* Split-capacitor array that lacks its integrating capacitor
.subckt modisc_caparray SP XP YP AP BP KP DP OUTP
xa1 SP AP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xb1 SP BP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xk1 XP KP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xd1 SP DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends modisc_caparray
