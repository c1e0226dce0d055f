MODISC supply rejection at 100 kHz
.include fixture.spice
.include pinned.spice

* 100 mVpp on the IP's supply only
vdd vdd 0 dc {vdd} sin({vdd} 0.05 100k 0 0 0)
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9
vsigp sigp 0 0.9
vsign sign 0 0.9

.param code=16
* window: the 24 records of a CI run (8 samples at each corner) read over 40 to 100 us in place of 40 to 140 us
* moved the least figure from 62.44 to 62.92 dB, against a margin of 22 dB
.param ripple=0.05 tone=100k window_from=40u window_to=100u stop=101u tstep=10n tmax=10n
.save v(repp) v(repn)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran {tstep} {stop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata psrr.data vdiff
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
