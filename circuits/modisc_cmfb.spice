* MODISC switched-capacitor CMFB for the output and the first stage

.subckt modisc_cmfb OUTP OUTN CMC VCM VBN O1A O1B CML VREF1 VBPL P1 P1B P2 P2B VDD VSS

* Refresh caps are charged to the references in phase 1 and placed across the
* sense caps in phase 2, so they add to the phase 2 load only.

* output loop sense
* top plates on CMC, bottom plates on the low-impedance outputs
xcsp CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output loop refresh
xcrp RTP RBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn RTN RBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xnrtp1 RTP P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprtp1 RTP P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrbp1 RBP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprbp1 RBP P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrtn1 RTN P1 VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprtn1 RTN P1B VBN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrbn1 RBN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprbn1 RBN P1B VCM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xnrtp2 RTP P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprtp2 RTP P2B CMC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrbp2 RBP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprbp2 RBP P2B OUTP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrtn2 RTN P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprtn2 RTN P2B CMC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrbn2 RBN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprbn2 RBN P2B OUTN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first-stage loop sense
* kept small against the 1 pF Miller caps
xcsa CML O1A sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb CML O1B sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* first-stage loop refresh
xcra LTA LBA sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcrb LTB LBB sky130_fd_pr__cap_mim_m3_1 w=4 l=4

xnlta1 LTA P1 VBPL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplta1 LTA P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlba1 LBA P1 VREF1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplba1 LBA P1B VREF1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnltb1 LTB P1 VBPL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpltb1 LTB P1B VBPL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlbb1 LBB P1 VREF1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplbb1 LBB P1B VREF1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xnlta2 LTA P2 CML VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplta2 LTA P2B CML VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlba2 LBA P2 O1A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplba2 LBA P2B O1A VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnltb2 LTB P2 CML VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpltb2 LTB P2B CML VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnlbb2 LBB P2 O1B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplbb2 LBB P2B O1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends modisc_cmfb
