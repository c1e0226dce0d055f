MODISC switch on-resistance across the signal range
* 1 mV across the closed switch, swept with its common level from 0.4 V to 1.4 V

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vlevel level 0 0.9
ea a 0 level 0 1
vdrop a_side a 0.5m
eb b_side 0 level 0 1
vdrop2 b b_side -0.5m
xsw a_side b en enb vdd 0 modisc_tgate

.control
dc vlevel 0.4 1.4 0.01
let ron_kohm = 1e-3 / abs(i(vdrop)) / 1e3
meas dc ron_vcm_kohm find ron_kohm at=0.9
meas dc ron_max_kohm max ron_kohm from=0.4 to=1.4
quit
.endc
.end
