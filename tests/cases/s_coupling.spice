* S-to-Y couplings with known sums: P 1.2 - 0.3 = 0.9 fF, N 1.5 - 0.1 = 1.4 fF
.subckt modisc_caparray SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM
x1 SP AP sky130_fd_pr__cap_mim_m3_1 l=12 w=12
x2 SN AN sky130_fd_pr__cap_mim_m3_1 l=12 w=12
C1 SP YP 1e-15
C2 YP SP 0.2f
C3 SP YN 3e-16
C4 YN SN 1.5f
C5 SN YP 1e-16
.ends modisc_caparray
