* Filter network frozen in one phase, with the OTA's outputs and CMFB nodes broken for loop-gain injection
.include frozen_network.spice

* switch gates held in the frozen phase
vphase1 p1 0 {vdd * phase1}
vphase1b p1b 0 {vdd * (1 - phase1)}
vphase2 p2 0 {vdd * (1 - phase1)}
vphase2b p2b 0 {vdd * phase1}
