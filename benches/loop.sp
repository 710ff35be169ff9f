* AMALF loop: phase margin of both regulation loops in hold, loaded by the switches, the wells and the
* hold node, by Tian's double injection with the loops left closed (benches/pm.py); and the same for
* the other feedback loops of AMALF: the buffer into its 2 pF load (probe vtian inside amalf_buf, OUT
* to its inverting input) and the bias block's V-to-I converter (probe vtian inside amalf_bias, node A
* to the OTA's input). Those probes have + on the driven side, so their voltage run injects 1 V at
* 180 deg and the current through them is written negated (the orientation benches/pm.py reads).
* The loops are broken electrically at the core's loop-break pins: VINJk between EA k's output pin
* (EOk, the driven side f) and the sampler's side (EOkR, r); IINJk injects into EOk.
* R8: X and Y float in hold, so here (only) X, and Y through S3, are fed from the reference through a 1e15 H inductor (its resonance with the 5 pF sits at 2 mHz, far below the sweep;
* 1 GH put it at 2.25 Hz, inside it),
* a DC-only element: the operating point has the EAs inside their input range. benches/pm.py fails
* the run unless X, A and W1 (and Y, B, W2) sit within 1 mV of VREF and the log shows no transient
* operating point.
.include cells/amalf_core.spice
.include benches/inc/core_dc.sp
* EA k's output pin EOk and the sampler's side EOkR are joined through VINJk (below)
* DC-only feed of the hold node (R8)
lx vrefs xcore.x 1e15
* Tian injection, loop 1 and loop 2
vinj1 eo1r eo1 dc 0 ac 0
iinj1 0 eo1 dc 0 ac 0
vinj2 eo2r eo2 dc 0 ac 0
iinj2 0 eo2 dc 0 ac 0
iinjb 0 out dc 0 ac 0
iinjc 0 xbias.a dc 0 ac 0
.option gmin=1e-15 klu itl1=500 gminfactor=3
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
alter @iinj2[acmag]=0
* buffer: f = OUT, r = its inverting input (xbuf.fb)
alter @v.xbuf.vtian[acmag]=1
alter @v.xbuf.vtian[acphase]=180
ac dec 40 1 1g
let ivinj = -i(v.xbuf.vtian)
write loopb_v.raw v(out) v(xbuf.fb) ivinj
alter @v.xbuf.vtian[acmag]=0
alter @iinjb[acmag]=1
ac dec 40 1 1g
let ivinj = -i(v.xbuf.vtian)
write loopb_i.raw v(out) v(xbuf.fb) ivinj
alter @iinjb[acmag]=0
* converter: f = node A (pass device and R_D), r = the OTA's input (xbias.afb)
alter @v.xbias.vtian[acmag]=1
alter @v.xbias.vtian[acphase]=180
ac dec 40 1 1g
let ivinj = -i(v.xbias.vtian)
write loopc_v.raw v(xbias.a) v(xbias.afb) ivinj
alter @v.xbias.vtian[acmag]=0
alter @iinjc[acmag]=1
ac dec 40 1 1g
let ivinj = -i(v.xbias.vtian)
write loopc_i.raw v(xbias.a) v(xbias.afb) ivinj
.endc
.end
