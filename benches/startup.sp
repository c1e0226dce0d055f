MODISC start-up from a supply ramp
.include fixture.spice

* VDD and the bench supply ramp from 0, VCM and the inputs follow at half the supply, and nothing is pinned. The
* same deck serves the mode changes: a VDD dip to dip_level for 10 us from dip_at, CLK from clk_at, IBIAS from
* ibias_at and a PD pulse from pd_rise to pd_fall, timed from settle_from.
.param code=16
.param ramp=10u dip_at=1 dip_level=1.2 clk_at=0 ibias_at=0 pd_rise=1 pd_fall=2 settle_from=0 stop=60u
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at + 1u} {dip_level} {dip_at + 11u} {dip_level}
+ {dip_at + 12u} {vdd})
vbench vddb 0 pwl(0 0 {ramp} {vdd})
vcmsrc vcmsrc 0 pwl(0 0 {ramp} 0.9)
rsigp vcm sigp 1
rsign vcm sign 1
* takes the fixture's IBIAS back until ibias_at
iunbias ibias vddb pwl(0 {ibias_at > 0 ? 2e-6 : 0} {ibias_at + 1n} {ibias_at > 0 ? 2e-6 : 0} {ibias_at + 101n} 0)

.save v(repp) v(repn) v(xdut.xp) v(xdut.xn) i(vdd)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
* stop: the 11 records of a CI run (3 corners, 8 samples) read to 60 us in place of 90 us gave the same settling
* figures to the microsecond
.tran 10n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let outcm = (v(repp) + v(repn)) / 2
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let supply = -i(vdd)
let vdiff = v(repp) - v(repn)
wrdata startup.data outcm xcm supply vdiff
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
