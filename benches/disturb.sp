MODISC held output through a supply disturbance
.include fixture.spice
.include pinned.spice

* The filter starts settled at a DC input. From disturb_at VDD falls from base to level in fall, stays there for
* hold and returns in rise, and VCM moves to vcm_level with it. A run with level at base is the reference.
.param code=16 input=0.25 out_start=0.25
.param base=1.8 level=1.8 vcm_level=0.9 disturb_at=30u fall=1u hold=10u rise=1u stop=60u tstep=10n tmax=10n
vdd vdd 0 pwl(0 {base} {disturb_at} {base} {disturb_at + fall} {level} {disturb_at + fall + hold} {level}
+ {disturb_at + fall + hold + rise} {base})
vbench vddb 0 {base}
vcmsrc vcmsrc 0 pwl(0 0.9 {disturb_at} 0.9 {disturb_at + fall} {vcm_level} {disturb_at + fall + hold} {vcm_level}
+ {disturb_at + fall + hold + rise} 0.9)
vsigp sigp vcmsrc {input / 2}
vsign sign vcmsrc {-input / 2}

.save v(repp) v(repn) v(xdut.park) v(xdut.hold) i(vdd)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran {tstep} {stop} 0 {tmax}

* a re-arm drives PARK and then HOLD to the supply
.meas tran park_peak max v(xdut.park) from={disturb_at}
.meas tran hold_peak max v(xdut.hold) from={disturb_at}

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata disturb.data vdiff
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
