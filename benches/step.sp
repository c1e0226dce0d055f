MODISC step response
.include fixture.spice
.include pinned.spice

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9

.param code=16 cmc_start=0.6 cml_start=1.0
.param step_at=20.2u step_size=0.4 stop=380u

* differential step of step_size at step_at, common mode held at 0.9 V
vsigp sigp 0 pwl(0 0.9 {step_at} 0.9 {step_at + 10n} {0.9 + step_size / 2})
vsign sign 0 pwl(0 0.9 {step_at} 0.9 {step_at + 10n} {0.9 - step_size / 2})

.save v(repp) v(repn) i(vdd)
.tran 10n {stop}

* supply current over whole cycles after the pre-settle
.meas tran supply_charge integ i(vdd) from=20u to=380u
.meas tran idd_ua param='-supply_charge / 360e-6 * 1e6'

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata step.data vdiff
.endc
.end
