MODISC brown-out detector alone on a slow supply ramp

* VDD from the corner's supply down to 0.7 V and back, at 0.5 mV/us from 1.58 V to 1.2 V and back up to 1.62 V
* The comparator runs on 60 nA and is slow near its trip: at 5.5 mV/us the falling trip read up to 20 mV low, and
* a whole-filter dip held 20 mV above that reading re-armed the hold at ff_hot on mismatch sample 6.
.param bottom=0.7 slow_top=1.58 slow_bottom=1.2 rise_top=1.62 slope=500
.param fall_at=20u slow_from={fall_at + 10u} slow_to={slow_from + (slow_top - slow_bottom) / slope}
.param fall_end={slow_to + 10u} rise_at={fall_end + 20u} rise_slow={rise_at + 10u}
.param rise_top_at={rise_slow + (rise_top - slow_bottom) / slope} rise_end={rise_top_at + 10u}
vdd vdd 0 pwl(0 {vdd} {fall_at} {vdd} {slow_from} {slow_top} {slow_to} {slow_bottom} {fall_end} {bottom}
+ {rise_at} {bottom} {rise_slow} {slow_bottom} {rise_top_at} {rise_top} {rise_end} {vdd} {rise_end + 20u} {vdd})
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
