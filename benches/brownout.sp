MODISC brown-out detector alone on a slow supply ramp

* VDD from the corner's supply down to 0.7 V and back, 5.5 mV/us at 1.8 V
.param bottom=0.7 fall_at=20u fall_end=220u rise_at=240u rise_end=440u
vdd vdd 0 pwl(0 {vdd} {fall_at} {vdd} {fall_end} {bottom} {rise_at} {bottom} {rise_end} {vdd} {rise_end + 20u} {vdd})
* VCM at 0.9 V, or at half the supply with vcm_follow=1, where the ratio stays good and the replica alone trips
.param vcm_follow=0
bvcm vcm 0 v={vcm_follow > 0.5 ? v(vdd) / 2 : 0.9}
vpd pd 0 0

* VBN from one bias chain at the bias block's 0.5 uA a chain
ibias 0 vbn 0.5u
xvbn1 vbn vbn vbn1 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xvbn2 vbn1 vbn vbn2 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xvbn3 vbn2 vbn vbn3 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xvbn4 vbn3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94

xdut vcm vbn pd vdd bad vdd 0 modisc_brownout

* bad is asserted above half the supply
bmargin margin 0 v=v(bad) - v(vdd) / 2

.csparam bottom={bottom} fall_end={fall_end}
.save v(vdd) v(bad) v(margin)
.tran 0.1u {rise_end + 20u}

.control
run
meas tran trip_fall_v find v(vdd) when v(margin)=0 rise=1
meas tran trip_rise_v find v(vdd) when v(margin)=0 fall=last
meas tran fall_time when v(margin)=0 rise=1

* highest supply below the falling trip with bad released on the way down, or the bottom if it held
let released = (v(margin) lt 0) * (time gt fall_time) * (time lt fall_end)
let floor_candidates = released * v(vdd) + (1 - released) * bottom
let bad_floor_v = vecmax(floor_candidates)
print bad_floor_v
quit
.endc
.end
