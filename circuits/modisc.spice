* MODISC filter: OTA, its switched-capacitor network, bias, brown-out detector and clock generator

.subckt modisc VDD VSS INP INN OUTP OUTN VCM IBIAS CLK PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SMP SMPB
xbias IBIAS VBN VBPL VREF1 VBPD RDY PARK PDI MISS BAD VDD VSS modisc_bias
xbrownout VCM VBN PDI PDIB BAD VDD VSS modisc_brownout
xclk CLK PD RDY PARK VBN P1E P1EB P1D P1DB P2E P2EB P2D P2DB SMP SMPB HOLD HOLDB PDI PDIB MISS VDD VSS
+ modisc_clkgen

* X of the P half on the inverting input, so that OUTP follows INP
xota XN XP OUTP OUTN O1A O1B CMC CML VBN VBPL VREF1 VDD VSS modisc_ota
xcore INP INN OUTP OUTN XP XN O1A O1B CMC CML VCM VBN VBPL VREF1 VBPD P1E P1EB P1D P1DB P2E P2EB P2D P2DB
+ HOLD HOLDB PDI PDIB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS modisc_core
.ends modisc
