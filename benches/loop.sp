* AMALF loop: phase margin of the regulation loops in hold, and of the buffer and the bias converter.
* Tian's double injection with each loop left closed (benches/pm.py): the regulation loops at
* amalf_ana's probes vloop1, vloop2 (EOk the driven side, EOkR the return), the buffer at its vtian
* (OUT to its inverting input, 2 pF load), the bias converter at its vtian (node A to the OTA's input).
* The inner probes have + on the driven side: their current is written negated, as pm.py reads it.
* R8: X floats in hold, so X (and Y through S3) is fed from VREF through a 1e15 H inductor, DC only
* (its resonance with 5 pF at 2 mHz, below the sweep); pm.py fails the run unless X, A, W1 (and Y, B,
* W2) sit within 1 mV of VREF and the log shows no transient operating point.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_op.sp
* hold with regulation (SMP, CAL, REG_DIS low), codes at mid-scale
.param smp=0
lx vrefs xana.xcore.x 1e15
* Tian injection: the voltage in each probe of amalf_ana (vloop1, vloop2, and vtian of the buffer and
* the bias block), the current into its driven side
iinj1 0 xana.eo1 dc 0 ac 0
iinj2 0 xana.eo2 dc 0 ac 0
iinjb 0 out dc 0 ac 0
iinjc 0 xana.xbias.a dc 0 ac 0
.option gmin=1e-15 klu itl1=500 gminfactor=3
.control
set filetype=binary
op
write loop_op.raw v(vref) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.w2)
* regulation loops: f = EOk (EA k's output pin), r = EOkR (the sampler's side)
alter @v.xana.vloop1[acmag]=1
ac dec 40 1 1g
write loop1_v.raw v(xana.eo1) v(xana.eo1r) i(v.xana.vloop1)
alter @v.xana.vloop1[acmag]=0
alter @iinj1[acmag]=1
ac dec 40 1 1g
write loop1_i.raw v(xana.eo1) v(xana.eo1r) i(v.xana.vloop1)
alter @iinj1[acmag]=0
alter @v.xana.vloop2[acmag]=1
ac dec 40 1 1g
write loop2_v.raw v(xana.eo2) v(xana.eo2r) i(v.xana.vloop2)
alter @v.xana.vloop2[acmag]=0
alter @iinj2[acmag]=1
ac dec 40 1 1g
write loop2_i.raw v(xana.eo2) v(xana.eo2r) i(v.xana.vloop2)
alter @iinj2[acmag]=0
* buffer: f = OUT, r = its inverting input
alter @v.xana.xbuf.vtian[acmag]=1
alter @v.xana.xbuf.vtian[acphase]=180
ac dec 40 1 1g
let ivinj = -i(v.xana.xbuf.vtian)
write loopb_v.raw v(out) v(xana.xbuf.fb) ivinj
alter @v.xana.xbuf.vtian[acmag]=0
alter @iinjb[acmag]=1
ac dec 40 1 1g
let ivinj = -i(v.xana.xbuf.vtian)
write loopb_i.raw v(out) v(xana.xbuf.fb) ivinj
alter @iinjb[acmag]=0
* converter: f = node A (pass device and R_D), r = the OTA's input
alter @v.xana.xbias.vtian[acmag]=1
alter @v.xana.xbias.vtian[acphase]=180
ac dec 40 1 1g
let ivinj = -i(v.xana.xbias.vtian)
write loopc_v.raw v(xana.xbias.a) v(xana.xbias.afb) ivinj
alter @v.xana.xbias.vtian[acmag]=0
alter @iinjc[acmag]=1
ac dec 40 1 1g
let ivinj = -i(v.xana.xbias.vtian)
write loopc_i.raw v(xana.xbias.a) v(xana.xbias.afb) ivinj
.endc
.end
