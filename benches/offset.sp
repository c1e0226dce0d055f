MODISC offset at one trim code
.include fixture.spice
.include pinned.spice

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9
vsigp sigp 0 0.9
vsign sign 0 0.9

.param code=16 cmc_start=0.6 cml_start=1.0
.param stop=63u
.save v(repp) v(repn)
.tran 10n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata offset.data vdiff
.endc
.end
