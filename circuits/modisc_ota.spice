* MODISC two-stage fully differential Miller OTA

.subckt modisc_ota VIP VIM VOP VON O1A O1B CMC CML VBN VBPL VREF1 VDD VSS

* input pair and tail
* 80 um2 per device for offset sigma near 1.4 mV
xinp O1A VIP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xinm O1B VIM TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two bias units, 4 uA
xtail1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage loads, 1.84 uA each
* 8% narrower than the VBPL replica, because the trim DAC feeds 160 nA into each side; at the replica's width the
* first-stage CM sat 8 mV high and the output CM 14 mV low
xloada O1A CML VDD VDD sky130_fd_pr__pfet_01v8 w=1.84 l=2 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
xloadb O1B CML VDD VDD sky130_fd_pr__pfet_01v8 w=1.84 l=2 ad=0.5336 as=0.5336 pd=4.26 ps=4.26

* second stage, 12 uA each
* six copies of the VREF1 replica, near weak inversion for gm
xdrvp1 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp2 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp3 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp4 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp5 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvp6 VOP O1A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn1 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn2 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn3 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn4 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn5 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvn6 VON O1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* six bias units, 12 uA at CMC = VBN
xsinkp1 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp3 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp4 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp5 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp6 VOP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn1 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn2 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn3 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn4 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn5 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn6 VON CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation
* about 15 kohm, left-half-plane zero near the second pole
xrzp O1A ZA VSS sky130_fd_pr__res_high_po_0p35 l=14
xrzn O1B ZB VSS sky130_fd_pr__res_high_po_0p35 l=14
* 0.98 pF for a GBW near 7 MHz, bottom plates on the outputs
xccp ZA VOP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccn ZB VON sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias replicas, fed 2 uA each by the bias block
* same W/L as one load
xrepl VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one driver copy, 2 uA
xrep2 VREF1 VREF1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends modisc_ota
