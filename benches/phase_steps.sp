MODISC one phase-1 and one phase-2 step of the filter network, gates driven by the bench
.include ../circuits/modisc_core.spice
.include phase2_step.spice
* Phase 1 is read 450 ns after its gates have risen and phase 2 470 ns after its gates have fallen: the clocked
* filter gives each phase about this long before the next edge or SMP. The tolerances sit far below 1e-3 of the
* 0.2 V phase-1 step. With reltol 1e-6, vntol 1e-10 and abstol 1e-15 the operating point at tt on the extracted
* blocks of commit 207159a, in ngspice's HSPICE-compatible mode, failed gmin stepping and ended with the first stage
* at VSS and both outputs at 1.57 V.
.param phase1_window=450n phase2_window=470n
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.tran 0.5n 4.6u
.meas tran p1_start find par('v(outp)-v(outn)') at=1u
.meas tran p1_held find par('v(outp)-v(outn)') at={1.020u + phase1_window}
.meas tran p1_final find par('v(outp)-v(outn)') at=3u
.meas tran p2_held find par('v(outp)-v(outn)') at={3.022u + phase2_window}
.meas tran p2_late find par('v(outp)-v(outn)') at=4.022u
.meas tran p2_final find par('v(outp)-v(outn)') at=4.522u
.meas tran phase1_error_pct param='100 * (p1_held - p1_final) / (p1_start - p1_final)'
.meas tran phase2_error_pct param='100 * (p2_held - p2_final) / (p1_final - p2_final)'
.end
