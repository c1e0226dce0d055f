* MODISC two-phase non-overlapping clock generator

* logic inverter
* PMOS at L = 0.2 because L = 0.15 leaks about 100 nA/um at ff 100 C with full VDS
.subckt modisc_clkgen_inv in out vdd vss wn=0.42 wp=1 nlen=0.15 plen=0.2
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlen} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plen} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends modisc_clkgen_inv

* two-input NAND
.subckt modisc_clkgen_nand a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends modisc_clkgen_nand

* RC delay, output in phase with the input
* The delay is set by the poly resistor and MIM cap, so it moves little over corners.
.subckt modisc_clkgen_delay in out vdd vss rlen=100 cside=5
xdrive in drive vdd vss modisc_clkgen_inv
xr drive slow vss sky130_fd_pr__res_high_po_0p35 l={rlen} $ about 1 kohm per um
xc slow vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
* long channel receiver to limit crowbar current on the slow ramp
xrecv slow out vdd vss modisc_clkgen_inv wn=0.42 wp=1.2 nlen=1 plen=1
.ends modisc_clkgen_delay

* three-input NAND
.subckt modisc_clkgen_nand3 a b c out vdd vss
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ tripled for the series stack
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends modisc_clkgen_nand3

* two-input NOR
.subckt modisc_clkgen_nor a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends modisc_clkgen_nor

* level latch, transparent while en is high
* The set and reset gates also take the opposite output, so once q equals d both stay high and an edge of en moves
* no node of the latch's state. With set and reset gated by en alone, the simulator took the falling edge of en in
* one 3 ns step at ff and 100 C, solved the cross-coupled pair afresh and flipped it with d steady.
.subckt modisc_clkgen_latch d en q qb vdd vss
xdb d db vdd vss modisc_clkgen_inv
xset d en qb setb vdd vss modisc_clkgen_nand3
xreset db en q resetb vdd vss modisc_clkgen_nand3
xq setb qb q vdd vss modisc_clkgen_nand
xqb resetb q qb vdd vss modisc_clkgen_nand
.ends modisc_clkgen_latch

* pass gate held on
.subckt modisc_clkgen_pass in out vdd vss
xn in vdd out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp in vss out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends modisc_clkgen_pass

* complementary output pair (same follows in, opposite is its complement)
* The pass gate stands in for the pre-inverter so that both outputs switch together.
.subckt modisc_clkgen_pair in same opposite vdd vss wns=1 wps=2.5 wno=1 wpo=2.5 wnpre=0.42 wppre=1
xpre in pre vdd vss modisc_clkgen_inv wn={wnpre} wp={wppre}
xsame pre same vdd vss modisc_clkgen_inv wn={wns} wp={wps}
xpass in passed vdd vss modisc_clkgen_pass
xopposite passed opposite vdd vss modisc_clkgen_inv wn={wno} wp={wpo}
.ends modisc_clkgen_pair

.subckt modisc_clkgen CLK PD RDY PARK VBN P1E P1EB P1D P1DB P2E P2EB P2D P2DB SMP SMPB HOLD HOLDB
+ PDI PDIB MISS VDD VSS

* power-down input
xpdb PD PDIB VDD VSS modisc_clkgen_inv
xpdi PDIB PDI VDD VSS modisc_clkgen_inv

* clock input
* Power-down holds clkn high, so the latch below parks in phase 2.
xclkn CLK PDIB clkn VDD VSS modisc_clkgen_nand
xclkp clkn clkp VDD VSS modisc_clkgen_inv

* missing clock
* Each clock level recharges its own node, which a VBN sink drains in about 4 us. A clock stopped at either level
* lets one node fall and raises MISS, which re-arms the hold timer in the bias block.
xmiss_hp miss_h clkp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiss_lp miss_l clkn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiss_hn miss_h VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 50 nA
xmiss_ln miss_l VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiss_hc miss_h VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmiss_lc miss_l VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmiss miss_h miss_l MISS VDD VSS modisc_clkgen_nand

* non-overlap latch
* Feedback is taken from the delayed complement outputs, so the other phase
* cannot start before the D switches have actually opened at their load.
xnand1 clkp P2DB n1 VDD VSS modisc_clkgen_nand
xnand2 clkn P1DB n2 VDD VSS modisc_clkgen_nand

* phase 1 delays
xdelay1e n1 m1e VDD VSS modisc_clkgen_delay rlen=200 cside=5 $ about 9.5 ns gap at tt
xe1 m1e e1 VDD VSS modisc_clkgen_inv
xdelay1d e1 m1d VDD VSS modisc_clkgen_delay rlen=100 cside=4 $ about 4 ns early to delayed lag at tt
xd1 m1d d1n VDD VSS modisc_clkgen_inv

* phase 2 delays
xdelay2e n2 m2e VDD VSS modisc_clkgen_delay rlen=200 cside=5
xe2 m2e e2 VDD VSS modisc_clkgen_inv
xdelay2d e2 m2d VDD VSS modisc_clkgen_delay rlen=100 cside=4
xd2 m2d d2n VDD VSS modisc_clkgen_inv

* start-up hold
* The bias block's timer first parks X, S and Y on VCM with both early phases on (PARK), then holds the OTA in
* unity feedback through Y with Cint shorted (HOLD), then releases. Both are taken only in phase 2, so each step
* starts and ends there and phase 1 always begins at its own edge. The delayed phases run on, because the CMFB
* refreshes from them.
xsync_rdy RDY e2 released holding VDD VSS modisc_clkgen_latch
xsync_park PARK e2 parking unparked VDD VSS modisc_clkgen_latch
xe1ready m1e holding e1ready VDD VSS modisc_clkgen_nor
xe1held e1ready parking e1heldb VDD VSS modisc_clkgen_nor
xe2held m2e released e2held VDD VSS modisc_clkgen_nand
xshort released parking short VDD VSS modisc_clkgen_nor

* output drivers, sized to their tgate loads plus 20 fF
* The low-threshold switch PMOS takes about 1.5 times the gate charge of the standard one, so the drivers of P1EB,
* P1DB, P2EB and P2DB are widened to keep their ss and tt edges. HOLDB and SMPB keep their sizes, because there a
* wider inverter is slowed by the pass gate that drives it and gave no faster edge.
xout1e e1heldb P1EB P1E VDD VSS modisc_clkgen_pair wns=0.62 wps=1.55 wno=0.64 wpo=1.6
xout1d d1n P1DB P1D VDD VSS modisc_clkgen_pair wns=1.42 wps=3.6 wno=2 wpo=5
xout2e e2held P2E P2EB VDD VSS modisc_clkgen_pair wns=0.84 wps=2.1 wno=0.7 wpo=1.75
xout2d d2n P2DB P2D VDD VSS modisc_clkgen_pair wns=1.42 wps=3.6 wno=2 wpo=5
xouthold short HOLD HOLDB VDD VSS modisc_clkgen_pair

* ADC sampling copy of phase 2 early, 50 fF load
* The wider pre-inverter makes SMP fall about 60 ps ahead of P2E.
xoutsmp e2 SMP SMPB VDD VSS modisc_clkgen_pair wns=1.26 wps=3.2 wno=1.26 wpo=3.2 wnpre=0.84 wppre=2

.ends modisc_clkgen
