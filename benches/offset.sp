MODISC offset at one trim code
.include fixture.spice
.include pinned.spice

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9
vsigp sigp 0 0.9
vsign sign 0 0.9

.param code=16
.param stop=63u
.save v(repp) v(repn)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran 10n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata offset.data vdiff
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
