* Switched-capacitor network of the split-integrating-capacitor integrator, with the CMFB and trim DAC around the OTA

.subckt modisc_core INP INN OUTP OUTN XP XN O1A O1B CMC CML VCM VBN VBPL VREF1 VBPD
+ P1E P1EB P1D P1DB P2E P2EB P2D P2DB HOLD HOLDB PD PDB T0 T1 T2 T3 T4 VDD VSS

xcmfb OUTP OUTN CMC VCM VBN O1A O1B CML VREF1 VBPL P1D P1DB P2D P2DB VDD VSS modisc_cmfb
xtrim T0 T1 T2 T3 T4 O1A O1B VBPD VDD VSS modisc_trimdac

xcap SP XP YP AP BP KP DP OUTP SN XN YN AN BN KN DN OUTN VCM modisc_caparray

* early switches, opened at virtual ground or VCM
xsx_p SP XP P1E P1EB VDD VSS modisc_tgate
xsv_p SP VCM P2E P2EB VDD VSS modisc_tgate
xyx_p YP XP P2E P2EB VDD VSS modisc_tgate
xsx_n SN XN P1E P1EB VDD VSS modisc_tgate
xsv_n SN VCM P2E P2EB VDD VSS modisc_tgate
xyx_n YN XN P2E P2EB VDD VSS modisc_tgate

* delayed switches, P half
xav_p AP VCM P1D P1DB VDD VSS modisc_tgate
xai_p AP INP P2D P2DB VDD VSS modisc_tgate
xbv_p BP VCM P1D P1DB VDD VSS modisc_tgate
xbo_p BP OUTN P2D P2DB VDD VSS modisc_tgate
xko_p KP OUTP P1D P1DB VDD VSS modisc_tgate
xkv_p KP VCM P2D P2DB VDD VSS modisc_tgate
xdo_p DP OUTP P1D P1DB VDD VSS modisc_tgate
xdv_p DP VCM P2D P2DB VDD VSS modisc_tgate

* delayed switches, N half
xav_n AN VCM P1D P1DB VDD VSS modisc_tgate
xai_n AN INN P2D P2DB VDD VSS modisc_tgate
xbv_n BN VCM P1D P1DB VDD VSS modisc_tgate
xbo_n BN OUTP P2D P2DB VDD VSS modisc_tgate
xko_n KN OUTN P1D P1DB VDD VSS modisc_tgate
xkv_n KN VCM P2D P2DB VDD VSS modisc_tgate
xdo_n DN OUTN P1D P1DB VDD VSS modisc_tgate
xdv_n DN VCM P2D P2DB VDD VSS modisc_tgate

* start-up hold
* Y is tied to its output, so the OTA settles in unity feedback through the phase-2 switches and Cint is left
* empty. The gates are static except at the hold's ends.
xyo_p YP OUTP HOLD HOLDB VDD VSS modisc_tgate
xyo_n YN OUTN HOLD HOLDB VDD VSS modisc_tgate

* power-down
* With the bias off the outputs are tied to VCM, and the drivers, loads and sinks are turned off at their gates.
* Long channels keep the pull-ups' leakage at O1A and O1B negligible at ff and 100 C.
xpo_p OUTP VCM PD PDB VDD VSS modisc_tgate
xpo_n OUTN VCM PD PDB VDD VSS modisc_tgate
xpd_o1a O1A PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_o1b O1B PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_cml CML PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_cmc CMC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wiring between the blocks, which are drawn but not yet placed together. Every value below is an
* estimate, not an extraction; the array, the OTA and the CMFB bring their own extracted wiring.
* X couples to both outputs nearly equally, so only the 0.1 fF difference bypasses the split.
cest_xp_outp XP OUTP 0.3f
cest_xp_outn XP OUTN 0.2f
cest_xn_outn XN OUTN 0.3f
cest_xn_outp XN OUTP 0.2f
* Y follows the output in phase 1 while X sits at virtual ground, so X-to-Y coupling bypasses the split too.
* 0.1 fF of routing and 0.2 fF between the Y-to-X switch's source and drain strips, which its device models
* leave out. With 10 um units 1 fF here cost 1.6% of gain and 2.1% of time constant at tt.
cest_xp_yp XP YP 0.3f
cest_xn_yn XN YN 0.3f
cest_xp XP VSS 5f
cest_xn XN VSS 5f
cest_sp SP VSS 10f
cest_sn SN VSS 10f
cest_yp YP VSS 5f
cest_yn YN VSS 5f
cest_outp OUTP VSS 25f
cest_outn OUTN VSS 25f
cest_o1a O1A VSS 5f
cest_o1b O1B VSS 5f
.ends modisc_core
