* Settled start of the filter's floating nodes, so that a transient starts neither railed nor recovering.
* Values near the clocked circuit's own at the typical corner, read from the offset bench's last 20 us at code 16:
* CMC 0.66 V, and CML and the first-stage outputs 1.12 V and 1.055 V below VDD. CML and O1 follow VDD because the
* loads' current is steep in CML, and fixed values started the offset bench at ff_hot with a 170 mV kick.
* Leaving O1A and O1B free gave them 1.6 V in the starting operating point, and 5 us of common-mode and
* differential recovery followed. A deck that starts at a DC input sets out_start to it, which charges Cint to the
* settled state.
.param cmc_start=0.66 cml_start={vdd - 1.12} o1_start={vdd - 1.055} out_start=0
.ic v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.xcore.sp)=0.9 v(xdut.xcore.sn)=0.9
+ v(xdut.xcore.yp)=0.9 v(xdut.xcore.yn)=0.9 v(outp)={0.9 + out_start / 2} v(outn)={0.9 - out_start / 2}
+ v(repp)={0.9 + out_start / 2} v(repn)={0.9 - out_start / 2}
+ v(xdut.cmc)={cmc_start} v(xdut.cml)={cml_start} v(xdut.o1a)={o1_start} v(xdut.o1b)={o1_start}
* The hold timer starts full and both missing-clock nodes charged. In the operating point the clock stands still,
* so the missing-clock detector would otherwise empty the timer and the run would begin with a 20 us hold.
* The two hold latches start released. CLK stands high in the operating point, so they are opaque and find a state
* of their own: the RDY latch came up holding, and the first microsecond ran in HOLD.
.ic v(xdut.xbias.tim)={vdd} v(xdut.xclk.miss_h)={vdd} v(xdut.xclk.miss_l)={vdd}
.ic v(xdut.xclk.released)={vdd} v(xdut.xclk.holding)=0 v(xdut.xclk.parking)=0 v(xdut.xclk.unparked)={vdd}
