* Settled start of the filter's floating nodes, so that a transient starts neither railed nor recovering.
* The CMFB gates start at the bias lines they settle near: CMC near VBN (0.66 V) and CML near VBPL (0.57 V)
* in the typical operating point of the step bench.
.param cmc_start=0.66 cml_start=0.57
.ic v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.xcore.sp)=0.9 v(xdut.xcore.sn)=0.9
+ v(xdut.xcore.yp)=0.9 v(xdut.xcore.yn)=0.9 v(outp)=0.9 v(outn)=0.9 v(repp)=0.9 v(repn)=0.9
+ v(xdut.cmc)={cmc_start} v(xdut.cml)={cml_start}
