MODISC CMFB level shift with held outputs
* The errors are taken against the bench's sources, not the nodes behind their resistors, so that a switch that
* loads an output or a reference in the wrong phase counts too.

vdd vdd 0 {vdd}

* references and biases through the impedance of their sources
vcmsrc vcmsrc 0 0.9
rcm vcmsrc vcm 100
vbnsrc vbnsrc 0 0.64
rbn vbnsrc vbn 20k
vref1src vref1src 0 {vdd - 1.0}
rref1 vref1src vref1 20k
vbplsrc vbplsrc 0 {vdd - 1.22}
rbpl vbplsrc vbpl 20k

* outputs 20 mV above VCM, 0.4 V differential, negative from 40 us
.param offset=0.02 half_diff=0.2 o1_half_diff=0.05 flip=40u stop=80u window=10u
voutp outpsrc 0 pwl(0 {0.9 + offset + half_diff} {flip} {0.9 + offset + half_diff} {flip + 100n} {0.9 + offset - half_diff})
voutn outnsrc 0 pwl(0 {0.9 + offset - half_diff} {flip} {0.9 + offset - half_diff} {flip + 100n} {0.9 + offset + half_diff})
routp outpsrc outp 1k
routn outnsrc outn 1k

* first-stage outputs 20 mV above VREF1, high impedance, with the Miller caps to the held outputs
vo1a o1asrc 0 pwl(0 {vdd - 1.0 + offset + o1_half_diff} {flip} {vdd - 1.0 + offset + o1_half_diff} {flip + 100n} {vdd - 1.0 + offset - o1_half_diff})
vo1b o1bsrc 0 pwl(0 {vdd - 1.0 + offset - o1_half_diff} {flip} {vdd - 1.0 + offset - o1_half_diff} {flip + 100n} {vdd - 1.0 + offset + o1_half_diff})
ro1a o1asrc o1a 100k
ro1b o1bsrc o1b 100k
cmilla o1a 0 1p
cmillb o1b 0 1p

* 1 MHz non-overlapping phases with 2 ns edges, 16 ns apart
vp1 p1src 0 pulse(0 {vdd} 5n 2n 2n 480n 1u)
vp1b p1bsrc 0 pulse({vdd} 0 5n 2n 2n 480n 1u)
vp2 p2src 0 pulse(0 {vdd} 505n 2n 2n 480n 1u)
vp2b p2bsrc 0 pulse({vdd} 0 505n 2n 2n 480n 1u)
rp1 p1src p1 500
rp1b p1bsrc p1b 500
rp2 p2src p2 500
rp2b p2bsrc p2b 500

xdut outp outn cmc vcm vbn o1a o1b cml vref1 vbpl p1 p1b p2 p2b vdd 0 modisc_cmfb

* CMC drives the twelve second-stage sinks and CML the four first-stage load fingers, drains held near their levels
vsinkd sinkd 0 0.9
xsink1 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink9 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink10 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink11 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink12 sinkd cmc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vloadd loadd 0 {vdd - 1.0}
xloada1 loadd cml vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloada2 loadd cml vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloadb1 loadd cml vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58
xloadb2 loadd cml vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=2 ad=4.93 as=4.93 pd=34.58 ps=34.58

* Start both sense nodes 50 mV from where they should settle, so that a loop that does not refresh shows.
.ic v(cmc)=0.61 v(cml)={vdd - 1.25}

.save v(cmc) v(cml) v(outpsrc) v(outnsrc) v(o1asrc) v(o1bsrc) v(vcmsrc) v(vbnsrc) v(vref1src) v(vbplsrc)
.tran 5n {stop}

.control
set wr_singlescale
set wr_vecnames
run
let cmc = v(cmc)
let outp = v(outpsrc)
let outn = v(outnsrc)
let vcm = v(vcmsrc)
let vbn = v(vbnsrc)
let cml = v(cml)
let o1a = v(o1asrc)
let o1b = v(o1bsrc)
let vref1 = v(vref1src)
let vbpl = v(vbplsrc)
wrdata cmfb.data cmc outp outn vcm vbn cml o1a o1b vref1 vbpl
* quit here: in batch mode ngspice would otherwise run the analyses a second time after the control block
quit
.endc
.end
