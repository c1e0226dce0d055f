* modisc_trimdac: 5-bit offset trim, binary PMOS cells steered between IA and IB

.subckt modisc_trimdac T0 T1 T2 T3 T4 IA IB IREF VDD VSS

* reference diode
* fingers of 0.7 um by 20 um like the cells; 125 nA into 88 fingers sets I_unit near 11.4 nA (8 fingers), for a
* 2.0 mV step at tt with the 4/1/7/40 split. Retune the step with the finger count.
.param ref_fingers=88
xref IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w={0.7*ref_fingers} l=20 nf={ref_fingers}
+ ad={0.203*floor((ref_fingers+1)/2)} as={0.203*floor((ref_fingers+2)/2)}
+ pd={1.98*floor((ref_fingers+1)/2)} ps={1.98*floor((ref_fingers+2)/2)}

* bit buffers
xbuf0_n1 bit0_n T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0_p1 bit0_n T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf0_n2 bit0 bit0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf0_p2 bit0 bit0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf1_n1 bit1_n T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1_p1 bit1_n T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf1_n2 bit1 bit1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf1_p2 bit1 bit1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2_n1 bit2_n T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p1 bit2_n T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2_n2 bit2 bit2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p2 bit2 bit2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf3_n1 bit3_n T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3_p1 bit3_n T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf3_n2 bit3 bit3_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf3_p2 bit3 bit3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4_n1 bit4_n T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4_p1 bit4_n T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf4_n2 bit4 bit4_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf4_p2 bit4 bit4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* current cells
* one device per bit, eight fingers per unit, so every finger sees the same narrow-width Vth
* 112 um2 a unit holds the 15-to-16 carry within 0.35 LSB at 3 sigma
xcell0 cell0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=20 nf=8 ad=0.812 as=1.015 pd=7.92 ps=9.9 $ 1 unit
xcell1 cell1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=20 nf=16 ad=1.624 as=1.827 pd=15.84 ps=17.82 $ 2 units
xcell2 cell2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=20 nf=32 ad=3.248 as=3.451 pd=31.68 ps=33.66 $ 4 units
xcell3 cell3 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=44.8 l=20 nf=64 ad=6.496 as=6.699 pd=63.36 ps=65.34 $ 8 units
xcell4 cell4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=89.6 l=20 nf=128 ad=12.992 as=13.195 pd=126.72 ps=128.7 $ 16 units
xcell_fixed cell_fixed IREF VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=20 nf=8 ad=0.812 as=1.015 pd=7.92 ps=9.9 $ 1 unit, centres code 16

* steering switches
xsw0_a IA bit0_n cell0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0_b IB bit0 cell0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1_a IA bit1_n cell1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1_b IB bit1 cell1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2_a IA bit2_n cell2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2_b IB bit2 cell2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_a IA bit3_n cell3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3_b IB bit3 cell3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_a IA bit4_n cell4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4_b IB bit4 cell4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fixed cell, the off switch to IA keeps the two outputs equally loaded
xsw_fixed_a IA VDD cell_fixed VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw_fixed_b IB VSS cell_fixed VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends modisc_trimdac
