* AMALF loop: phase margin of both regulation loops in hold, loaded by the switches, the wells and the
* hold node, by Tian's double injection with the loops left closed (benches/pm.py).
* The loops are broken electrically at the core's loop-break pins: VINJk between EA k's output pin
* (EOk, the driven side f) and the sampler's side (EOkR, r); IINJk injects into EOk.
* R8: X and Y float in hold, so here (only) X, and Y through S3, are fed from the reference through a 1 GH inductor,
* a DC-only element: the operating point has the EAs inside their input range. benches/pm.py fails
* the run unless X, A and W1 (and Y, B, W2) sit within 1 mV of VREF and the log shows no transient
* operating point.
.include cells/amalf_core.spice
vdd vdd 0 {vdd}
vrefs vrefs 0 1.5
rref vrefs vref 10k
vvin vin 0 1.5
* phases: hold with regulation (3.3 V logic straight into amalf_phase)
vsmph smph 0 0
vregh regh 0 0
vcal1h cal1h 0 0
vcal2h cal2h 0 0
xph vdd 0 smph regh cal1h cal2h p1 p1b p2 p2b p3 p3b p6 p6b ws1 ws1b ws2 ws2b c1 c1b c2 c2b amalf_phase
* codes at mid-scale 16 (D4 = 1), 3.3 V logic
vhi hi 0 {vdd}
vlo lo 0 0
xcore vdd 0 vin vref y eo1 eo1r eo2 eo2r ib1 ib2 iref1 iref2
+ p1 p1b p2 p2b p3 p3b p6 p6b ws1 ws1b ws2 ws2b c1 c1b c2 c2b
+ lo lo lo lo hi hi hi hi hi lo
+ lo lo lo lo hi hi hi hi hi lo amalf_core
xbias vdd 0 vref ib1 ib2 ibb iref1 iref2 amalf_bias
xbuf vdd 0 y out ibb amalf_buf
cadc out 0 2p
* DC-only feed of the hold node (R8)
lx vrefs xcore.x 1G
* Tian injection, loop 1 and loop 2
vinj1 eo1r eo1 dc 0 ac 0
iinj1 0 eo1 dc 0 ac 0
vinj2 eo2r eo2 dc 0 ac 0
iinj2 0 eo2 dc 0 ac 0
.option gmin=1e-15
.control
set filetype=binary
op
write loop_op.raw v(vref) v(xcore.x) v(xcore.a) v(xcore.w1) v(y) v(xcore.b) v(xcore.w2)
alter @vinj1[acmag]=1
ac dec 40 1 1g
write loop1_v.raw v(eo1) v(eo1r) i(vinj1)
alter @vinj1[acmag]=0
alter @iinj1[acmag]=1
ac dec 40 1 1g
write loop1_i.raw v(eo1) v(eo1r) i(vinj1)
alter @iinj1[acmag]=0
alter @vinj2[acmag]=1
ac dec 40 1 1g
write loop2_v.raw v(eo2) v(eo2r) i(vinj2)
alter @vinj2[acmag]=0
alter @iinj2[acmag]=1
ac dec 40 1 1g
write loop2_i.raw v(eo2) v(eo2r) i(vinj2)
.endc
.end
