MODISC start-up from a supply ramp
.include fixture.spice

* every supply ramps from 0 in 10 us, VCM and the inputs follow at half the supply, and nothing is pinned
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vddb 0 pwl(0 0 10u {vdd})
vcmsrc vcmsrc 0 pwl(0 0 10u 0.9)
rsigp vcm sigp 1
rsign vcm sign 1

.param code=16
.param ramp_end=10u stop=90u
.save v(repp) v(repn) v(xdut.xp) v(xdut.xn) i(vdd)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran 10n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let outcm = (v(repp) + v(repn)) / 2
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let supply = -i(vdd)
wrdata startup.data outcm xcm supply
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
