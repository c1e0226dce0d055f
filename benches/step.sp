MODISC step response
.include fixture.spice
.include pinned.spice

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9

.param code=16
* stop: the step records of commit d0965a6 at tt, ss_cold and ff_hot, read to 250 us in place of 400 us, moved
* corner_hz by at most 0.33 Hz, tau_error_pct by 0.016 and gain by 6e-5
.param step_at=40.2u step_size=0.4 stop=250u tstep=10n tmax=10n

* differential step of step_size at step_at, common mode held at 0.9 V
vsigp sigp 0 pwl(0 0.9 {step_at} 0.9 {step_at + 10n} {0.9 + step_size / 2})
vsign sign 0 pwl(0 0.9 {step_at} 0.9 {step_at + 10n} {0.9 - step_size / 2})

.save v(repp) v(repn) i(vdd) v(smp) v(xdut.p1e)
* KLU gives the same solution as the default sparse solver in about a fifth less time
.options klu
.tran {tstep} {stop} 0 {tmax}

* supply current over whole cycles after the pre-settle
.meas tran supply_charge integ i(vdd) from=20u to={stop}
.meas tran idd_ua param='-supply_charge / (stop - 20e-6) * 1e6'

* ADC sampling edge ahead of phase 1, with the replica's switches on SMP and SMPB
.meas tran smp_low when v(smp)={0.2 * vdd} fall=1 td=200.2u
.meas tran p1_start when v(xdut.p1e)={0.2 * vdd} rise=1 td=200.2u
.meas tran smp_lead_ns param='(p1_start - smp_low) * 1e9'

.control
set wr_singlescale
set wr_vecnames
run
let vdiff = v(repp) - v(repn)
wrdata step.data vdiff
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
