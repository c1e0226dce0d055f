MODISC start-up from a supply ramp
.include fixture.spice

* VDD and the bench supply ramp from 0, VCM and the inputs follow at half the supply, and nothing is pinned. The
* same deck serves the mode changes: a VDD dip to dip_level for 10 us from dip_at with VCM at dip_vcm, CLK from
* clk_at, IBIAS from ibias_at and a PD pulse from pd_rise to pd_fall, timed from settle_from. The supplies'
* waveforms can start late (supply_at), and VCM ramps in vcm_ramp through vcm_ohms, so VCM can be up first.
.param code=16
.param ramp=10u supply_at=0 vcm_ramp=10u vcm_ohms=100 dip_at=1 dip_level=1.2 dip_vcm=0.9
.param clk_at=0 ibias_at=0 pd_rise=1 pd_fall=2 settle_from=0 stop=60u tmax=10n
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at + 1u} {dip_level} {dip_at + 11u} {dip_level}
+ {dip_at + 12u} {vdd}) td={supply_at}
vbench vddb 0 pwl(0 0 {ramp} {vdd}) td={supply_at}
vcmsrc vcmsrc 0 pwl(0 0 {vcm_ramp} 0.9 {max(vcm_ramp, dip_at)} 0.9 {max(vcm_ramp, dip_at) + 1u} {dip_vcm}
+ {max(vcm_ramp, dip_at) + 11u} {dip_vcm} {max(vcm_ramp, dip_at) + 12u} 0.9)
rsigp vcm sigp 1
rsign vcm sign 1
* takes the fixture's IBIAS back until ibias_at
iunbias ibias vddb pwl(0 {ibias_at > 0 ? 2e-6 : 0} {ibias_at + 1n} {ibias_at > 0 ? 2e-6 : 0} {ibias_at + 101n} 0)

.save v(repp) v(repn) v(xdut.xp) v(xdut.xn) i(vdd) i(vcmsrc) v(vcm)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
* stop: the 11 records of a CI run (3 corners, 8 samples) read to 60 us in place of 90 us gave the same settling
* figures to the microsecond
.tran 10n {stop} 0 {tmax}

* VCM's own current and level from 1 us after its ramp to the end of the supply's, for a VCM that is up first
.meas tran vcm_source_peak min i(vcmsrc) from={vcm_ramp + 1u} to={max(supply_at + ramp, vcm_ramp + 2u)}
.meas tran vcm_supply_ua param='-vcm_source_peak * 1e6'
.meas tran vcm_low_v min v(vcm) from={vcm_ramp + 1u} to={max(supply_at + ramp, vcm_ramp + 2u)}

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
