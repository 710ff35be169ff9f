* Starting guesses for amalf_bias inside amalf_ana (xana.xbias): the beta multiplier's
* gates, the start-up node and the V-to-I converter's nodes, at their operating values (to within
* 0.1 V over the corners). They only start Newton's iteration near the intended state; the operating
* point is still solved in full (a nodeset is released after the first solution). Without them the
* whole top level's operating point fails in the sample phase (doc/failures.md).
.nodeset v(xana.xbias.pg)={vdd-0.5} v(xana.xbias.sb)={vdd-0.09} v(xana.xbias.ng)=0.95
+ v(xana.xbias.su)=0.01 v(xana.xbias.og)={vdd-0.84} v(xana.xbias.d1)={vdd-0.68}
+ v(xana.xbias.a)=1.5 v(xana.xbias.afb)=1.5 v(xana.xbias.nd)=0.81 v(xana.xbias.tl)=0.64
.nodeset v(xana.xbuf.xr3.dt)=0 v(xana.xbuf.xr4.dt)=0 v(xana.xbuf.xrz.dt)=0
* and the buffer's poly resistors' thermal nodes at zero (as in benches/inc/core_dc.sp)
