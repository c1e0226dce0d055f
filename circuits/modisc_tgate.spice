* MODISC transmission gate switch

.subckt modisc_tgate A B EN ENB VDD VSS
* 7 um meets 10 kohm at 0.9 V in ss on its own (9.4 kohm at 1.62 V), narrow lvt devices are much weaker per um
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 5 um carries the 1.0 to 1.3 V range, where the NMOS is nearly off. Low threshold and its shortest length,
* because near 1.5 V at ss and 0 C both halves of the standard-threshold gate neared their thresholds at VCM.
* At 1.44 V there it gives 3.9 kohm at VCM. 3 um would give 6.6 kohm, for half the 0.5% of gain that its channel
* charge adds at tt.
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends modisc_tgate
