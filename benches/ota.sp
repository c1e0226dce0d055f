MODISC OTA open-loop gain into the phase-2 load
* Inductors close the loop at DC only, so the inputs settle at the output common mode and the AC ratio at the pins
* is the open-loop gain from 10 Hz up. The common-mode loops are ideal and hold the outputs at VCM and the first
* stage at VREF1.

vdd vdd 0 {vdd}

* bias block stand-ins: 1 uA into one tail stack, 2 uA out of VBPL, 4 uA out of VREF1
ibn vdd vbn 1u
xbn1 vbn vbn bn1 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xbn2 bn1 vbn bn2 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xbn3 bn2 vbn bn3 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
xbn4 bn3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.18 l=1 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
ibpl vbpl 0 2u
iref1 vref1 0 4u

* ideal common-mode feedback
bcmc cmc 0 v = v(vbn) + 100 * ((v(vop) + v(von)) / 2 - 0.9)
bcml cml 0 v = v(vbpl) + 100 * ((v(o1a) + v(o1b)) / 2 - v(vref1))

xdut vip vim vop von o1a o1b cmc cml vbn vbpl vref1 vdd 0 modisc_ota

* about the filter's phase-2 load on each output
cloadp vop 0 1p
cloadn von 0 1p

lfbp vop vim 1g
lfbn von vip 1g
cinp vip sigp 1
cinn vim sign 1
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
op
let op_cm_mv = (v(vop) + v(von)) / 2 * 1000 - 900
let op_o1_cm_mv = (v(o1a) + v(o1b)) / 2 * 1000 - v(vref1) * 1000
print op_cm_mv op_o1_cm_mv
ac dec 20 10 1g
let gain = (v(vop) - v(von)) / (v(vip) - v(vim))
let gain_re = real(gain)
let gain_im = imag(gain)
let f = real(frequency)
wrdata ota.data f gain_re gain_im
quit
.endc
.end
