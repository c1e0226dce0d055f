* One phase-2 step of the filter network: phase 2 with a 0.4 V differential input, 2 us of phase 1, then phase 2
.include frozen_network.spice

* 200 uA each way through the 1 kohm input resistors, so that INP and INN sit 0.2 V either side of VCM
iinp 0 inp 200u
iinn inn 0 200u

* Early and delayed gates share one source a phase here. The phases do not overlap by 18 ns and have 2 ns edges.
vphase2 p2 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3.020u 0 3.022u {vdd})
vphase2b p2b 0 pwl(0 0 1u 0 1.002u {vdd} 3.020u {vdd} 3.022u 0)
vphase1 p1 0 pwl(0 0 1.018u 0 1.020u {vdd} 3u {vdd} 3.002u 0)
vphase1b p1b 0 pwl(0 {vdd} 1.018u {vdd} 1.020u 0 3u 0 3.002u {vdd})
