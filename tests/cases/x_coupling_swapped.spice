* X couplings with known sums: P nets 0.38 fF, N nets 0.23 fF; elements split and in either order
.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
x1 XP KP sky130_fd_pr__cap_mim_m3_1 l=12 w=12
x2 XN KN sky130_fd_pr__cap_mim_m3_1 l=12 w=12
C1 XN OUTN 1e-16
C2 OUTN XN 0.2f
C3 XN YN 5e-17
C4 OUTP XN 1.2e-16
C5 XN KN 13e-15
C6 XP OUTP 0.1f
C7 YP XP 2e-17
C8 XP OUTN 4e-16
C9 YN XP 0.1f
C10 OUTN YP 3e-16
.ends modisc_caparray
