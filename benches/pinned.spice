* Settled start of the filter's floating nodes, so that a transient starts neither railed nor recovering.
* Values near the clocked circuit's own at the typical corner: CMC 0.64 V, CML 0.58 V and the first-stage
* outputs 0.80 V, read from the offset bench's first 12 us at code 16. Leaving O1A and O1B free gave them 1.6 V
* in the starting operating point, and 5 us of common-mode and differential recovery followed.
.param cmc_start=0.64 cml_start=0.58 o1_start=0.8
.ic v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.xcore.sp)=0.9 v(xdut.xcore.sn)=0.9
+ v(xdut.xcore.yp)=0.9 v(xdut.xcore.yn)=0.9 v(outp)=0.9 v(outn)=0.9 v(repp)=0.9 v(repn)=0.9
+ v(xdut.cmc)={cmc_start} v(xdut.cml)={cml_start} v(xdut.o1a)={o1_start} v(xdut.o1b)={o1_start}
