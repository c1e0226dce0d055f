* X couplings with no element on the YN net
.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
x1 XP KP sky130_fd_pr__cap_mim_m3_1 l=12 w=12
x2 XN KN sky130_fd_pr__cap_mim_m3_1 l=12 w=12
C1 XP OUTP 1e-16
C2 OUTP XP 0.2f
C3 XP YP 5e-17
C4 OUTN XP 1.2e-16
C5 XP KP 13e-15
C6 XN OUTN 0.1f
C8 XN OUTP 4e-16
C9 YP XN 0.1f
.ends modisc_caparray
