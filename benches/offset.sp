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
.param tmax=10n
* first cycle of the fit: the pinned nodes settle within two cycles at 27 C and 1.8 V, but take five at
* 1.98 V and 100 C, which the trim search's drift runs reach; the run keeps its output from one cycle before it
.param fit_from=3
.save v(repp) v(repn)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran 10n {stop} {(fit_from - 1) * 1e-6} {tmax}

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
