MODISC power-down and wake-up
.include fixture.spice
.include pinned.spice

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9
vsigp sigp 0 0.9
vsign sign 0 0.9

* PD high from 4 us to 24 us with CLK and IBIAS running; wake-up is timed from PD falling
.param code=16
.param pd_rise=4u pd_fall=24u settle_from=24u stop=64u tmax=10n
.save v(repp) v(repn) v(xdut.xp) v(xdut.xn) i(vdd)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
* stop: the 3 records of a CI run read to 64 us in place of 94 us gave the same settling figures
.tran 10n {stop} 0 {tmax}

* supply current in power-down, from 10 us after PD rises
.meas tran pd_charge integ i(vdd) from={pd_rise + 10u} to={pd_fall}
.meas tran pd_supply_na param='-pd_charge / (pd_fall - pd_rise - 10u) * 1e9'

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
