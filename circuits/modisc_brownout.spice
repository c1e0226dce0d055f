* MODISC brown-out detector: supply ratio comparator and first-stage headroom replica

* one finger of the OTA's drivers and VREF1 replica
* The replica's load must carry the same device type as those, so a change of the drivers' type is made here.
* 3.3 um carries the replica's 0.33 uA at the VREF1 replica's 10 um per microampere.
.subckt modisc_brownout_driver d g s b
xd d g s b sky130_fd_pr__pfet_01v8_lvt w=3.3 l=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
.ends modisc_brownout_driver

.subckt modisc_brownout VCM VBN PD PDB BAD VDD VSS

* VDD divider, tap near half the supply
* Both taps are ratios of poly length, which hold at every corner. About 0.55 uA at 1.8 V.
xvt1 VDD vt1 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt2 vt1 vt2 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt3 vt2 vt3 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt4 vt3 vt4 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt5 vt4 vt5 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt6 vt5 vt6 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt7 vt6 vt7 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt8 vt7 vt8 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvt9 vt8 vt9 VSS sky130_fd_pr__res_high_po_0p35 l=150
* 35 um longer, because the comparator trips with the VDD tap about 8 mV below the VCM tap; this centres the
* falling trip near 1.47 V
xvt10 vt9 vdiv VSS sky130_fd_pr__res_high_po_0p35 l=185
xvb1 vdiv vb1 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb2 vb1 vb2 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb3 vb2 vb3 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb4 vb3 vb4 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb5 vb4 vb5 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb6 vb5 vb6 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb7 vb6 vb7 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb8 vb7 vb8 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb9 vb8 vb9 VSS sky130_fd_pr__res_high_po_0p35 l=150
xvb10 vb9 vb10 VSS sky130_fd_pr__res_high_po_0p35 l=75
xvhys vb10 vdiv_end VSS sky130_fd_pr__res_high_po_0p35 l=75
* hysteresis
* While the supply is bad the last half segment is shorted, which lowers the tap by 2.6% and puts the rising trip
* that much above the falling one.
xhys vb10 badr vdiv_end VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvoff vdiv_end PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM divider, tap at 9/11 of VCM
* about 0.37 uA from the VCM pin
xrt1 VCM rt1 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrt2 rt1 vref VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb1 vref rb1 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb4 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb5 rb4 rb5 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb6 rb5 rb6 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb7 rb6 rb7 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb8 rb7 rb8 VSS sky130_fd_pr__res_high_po_0p35 l=200
xrb9 rb8 vref_end VSS sky130_fd_pr__res_high_po_0p35 l=200
xroff vref_end PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator
* Inputs near 0.74 V leave the tail about 0.2 V at ss and 0 C. Low-threshold loads keep the pair's drains up
* as the supply falls, and below the trip the VCM side takes the whole tail, so the output stays low.
xcmp_tail ctail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 60 nA
xcmp_inv cdiode vdiv ctail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2, each mV at the tap is 2 mV of trip
xcmp_inr cmp vref ctail VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_ld cdiode cdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_lo cmp cdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulled up in power-down, because the VDD tap then rises to VDD and a low output would draw through the pair
xcmp_pd cmp PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak NMOS, because the output's low level is the tail node, up to about 0.4 V at ff and 100 C
xbadr_n badr cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbadr_p badr cmp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xratio_n ratio_ok badr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xratio_p ratio_ok badr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first-stage replica
* A copy of one OTA input device on a VBN tail, under two driver fingers in series, each at the OTA's own current
* density, so its drain sits at VREF1 and its source at the OTA's tail node. A copy of the load reports its
* current against a sink of three quarters of it. When VCM is too low for the tail, or VDD too low over VCM for
* the input device, the current falls and headroom_ok goes low.
xrep_ld1 rep_o1 rep_o1 rep_ld VDD modisc_brownout_driver
xrep_ld2 rep_ld rep_o1 VDD VDD modisc_brownout_driver
xrep_in rep_o1 VCM rep_tail VSS sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.914 as=1.914 pd=13.78 ps=13.78
* 150 mV in series with the tail, so the replica starves while the OTA's tail still has that much above its knee
xrep_margin rep_tail rep_t0 VSS sky130_fd_pr__res_high_po_0p35 l=400
* three units of a bias chain at half width, about 0.33 uA
xrep_t1 rep_t0 VBN rep_t1 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xrep_t2 rep_t1 VBN rep_t2 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xrep_t3 rep_t2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xsense1 headroom_ok rep_o1 sense_mid VDD modisc_brownout_driver
xsense2 sense_mid rep_o1 VDD VDD modisc_brownout_driver
* four units, three quarters of the tail
xsink1 headroom_ok VBN sink1 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xsink2 sink1 VBN sink2 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xsink3 sink2 VBN sink3 VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xsink4 sink3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.09 l=1 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
xhead_pd headroom_ok PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply bad unless both agree
xbad_na BAD ratio_ok bad_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbad_nb bad_mid headroom_ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbad_pa BAD ratio_ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbad_pb BAD headroom_ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends modisc_brownout
