* Filter network around the OTA, with its outputs and CMFB nodes broken for loop-gain injection and the phase
* gates p1, p1b, p2 and p2b left to the including deck

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 100
ibias vddb ibias 2u
rinp vcm inp 1k
rinn vcm inn 1k

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

xbias ibias vbn vbpl vref1 vbpd rdy park 0 0 0 vdd 0 modisc_bias
* OTA supply through its own meter
vota vdd vdd_ota 0
xota xa_ota xb_ota vop von o1a o1b cmc cml_ota vbn vbpl vref1 vdd_ota 0 modisc_ota
xcore inp inn outp outn xp xn o1a o1b cmc cml vcm vbn vbpl vref1 vbpd p1 p1b p1 p1b p2 p2b p2 p2b
+ 0 vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vdd 0 modisc_core

* ADC replica, closed in phase 2
xrepp outp repp p2 p2b vddb 0 modisc_tgate
xrepn outn repn p2 p2b vddb 0 modisc_tgate
xcrepp repp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrepn repn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* noise input in series with the OTA's non-inverting input
vnoise xn_noise xn dc 0 ac 0

* common-mode injection at the OTA inputs, for the loop that closes through X's common mode
vinjxa xa_ota xn_noise dc 0 ac 0
vinjxb xb_ota xp dc 0 ac 0
iinjxa 0 xa_ota dc 0 ac 0
iinjxb 0 xb_ota dc 0 ac 0

* injection: series sources from the OTA side to the network side, currents into the network side
vinjp outp vop dc 0 ac 0
vinjn outn von dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
vinjc cml_ota cml dc 0 ac 0
iinjc 0 cml_ota dc 0 ac 0

* Bench-only DC paths. X, S, Y and the CMFB nodes touch only capacitors and open switches when frozen, so
* 1 Gohm paths set the operating point that the clocked circuit settles to, with poles below 100 Hz.
* X follows its own output differentially and sits at VCM in common mode, where charge sharing with S holds it
* in the clocked circuit. A path from X to its output alone also admits a second solution with X and the
* outputs low and the input pair off.
* The paths act at the operating point alone (time 0), as noiseless 1 Gohm conductances in .ac and .noise. In a
* transient from it they carry nothing: as resistors they fed 100 pA into X in phase 1, which ramped a 0.2 V step
* by 0.35 mV/us at ff_hot and read as a 0.2% settling error.
exp xp_rest 0 vol='v(vcm) + (v(outp) - v(outn)) / 2'
exn xn_rest 0 vol='v(vcm) - (v(outp) - v(outn)) / 2'
bdcp xp xp_rest i='time > 0 ? 0 : (v(xp) - v(xp_rest)) * 1n'
bdcn xn xn_rest i='time > 0 ? 0 : (v(xn) - v(xn_rest)) * 1n'
* X's hold, which the stability benches close (1 ohm) to read the first-stage loop with X's common mode at VCM
rholdp xp xp_rest 1t noisy=0
rholdn xn xn_rest 1t noisy=0
* output CMFB at rest: out_cm - CMC = VCM - VBN
ecmc cmc_rest 0 vol='(v(outp) + v(outn)) / 2 - v(vcm) + v(vbn)'
bdcc cmc cmc_rest i='time > 0 ? 0 : (v(cmc) - v(cmc_rest)) * 1n'
* first-stage CMFB at rest: o1_cm - CML = VREF1 - VBPL
ecml cml_rest 0 vol='(v(o1a) + v(o1b)) / 2 - v(vref1) + v(vbpl)'
bdcl cml cml_rest i='time > 0 ? 0 : (v(cml) - v(cml_rest)) * 1n'
