* AMALF model: operating points of amalf_ana for the model (hold; sample at two codes), the held node's capacitance, .noise at OUT
* The whole top level at DC logic levels (benches/inc/ana_op.sp) with the trim codes that the hold
* deck's trim found ($code1, $code2, set by model/bench.py), at the bench temperature ($hold_temp).
* In hold the wells and their selects start from the levels of the hold bench's transient at 10 ms
* of hold (parameters nw1 ... nws2b, set by model/bench.py; their defaults are benches/inc/ana_op.sp's,
* which the sample-phase operating points keep). An operating point of the whole top level starts
* from nodesets taken from a transient of the same netlist, so that a slip in the well
* logic (W1 on VDD in hold) does not stop the solve.
* 1. sample phase (the EAs as followers of X and Y), codes (code1, code2) and (code1+1, code2+1), at
*    the bench temperature, the wells and selects starting from the trim transient's last levels
*    (parameters sw1 ... sws2b): follower errors and the trim step. The 27 C errors at the found codes
*    come from the end of the hold deck's trim transient. No sample-phase operating point is solved
*    at 27 C: on a slip of the well logic (W1 on VDD) it has no solution from any start tried;
* 2. hold, regulation enabled: every node of every device terminal on X and Y ($saved), beside the
*    transient's levels; the held node has a 1 MOhm DC path to VREF (noiseless), which moves it by
*    the leakage times 1 MOhm (nanovolts; with 1 GOhm the hold operating point did not solve);
* 3. the held node's capacitance in hold, regulation enabled: an AC current of 1 A into X at 10 Hz
*    (X and Y joined by S3; A and the wells follow through the loops, as in the hold): Im(1/Z)/w,
*    which the 1 MOhm's conductance does not enter;
* 4. the EAs' gain for the comparator-to-follower shift, at 27 C (the trim's temperature): the hold
*    with regulation at 27 C, and each regulation loop's gain at 1 mHz by Tian's double injection at
*    its probe vloop k (as the loop bench does; benches/pm.py). The loop closes through the on switch
*    S6 (S7) onto the far terminal, EA k's inverting input, with no division at DC, so |T| at 1 mHz
*    is EA k's gain A0 at the held level. amalf_lsdn's read-back threshold comes from its own deck
*    (benches/model/lsdn.sp). (A DC sweep of vloop k, moving the output down to the threshold, stopped
*    short of it with a failed operating point in most tries: doc/failures.md.)
* 5. .noise at OUT in hold, 0.5 Hz to 150 Hz, input the AC test source (an estimate: no periodic noise
*    analysis in ngspice; the sampled kT/C is the model's own term). KLU breaks .noise: sparse.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_op.sp
.param smp=0
* starting levels of the wells and well selects (after ana_op.sp's, so these are the ones used)
.param nw1={1.5+(vdd-1.5)*(1-(1-cal1)*(1-regdis))} nw2={1.5+(vdd-1.5)*(1-(1-cal2)*(1-regdis))}
.param nws1={vdd*(1-(1-cal1)*(1-regdis))} nws1b={vdd*((1-cal1)*(1-regdis))}
.param nws2={vdd*(1-(1-cal2)*(1-regdis))} nws2b={vdd*((1-cal2)*(1-regdis))}
.nodeset v(xana.xcore.w1)={nw1} v(xana.xcore.w2)={nw2} v(xana.ws1)={nws1} v(xana.ws1b)={nws1b}
+ v(xana.ws2)={nws2} v(xana.ws2b)={nws2b}
* the circuit temperature of each analysis, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
rdc xana.xcore.x vref 1meg noisy=0
ihx 0 xana.xcore.x dc 0 ac 1
* Tian's current injection into each EA's output pin (section 4 only)
iinj1 0 xana.eo1 dc 0 ac 0
iinj2 0 xana.eo2 dc 0 ac 0
.option gmin=1e-16 abstol=1e-16 reltol=1e-6 klu itl1=500 gminfactor=3
.control
set filetype=binary
* 1. sample phase, followers (the wells from the trim transient's last levels)
alterparam code1=$code1
alterparam code2=$code2
alterparam regdis=0
alterparam smp=1
alterparam nw1=$sw1
alterparam nw2=$sw2
alterparam nws1=$sws1
alterparam nws1b=$sws1b
alterparam nws2=$sws2
alterparam nws2b=$sws2b
reset
option temp=$hold_temp
op
write fol_k_hot.raw v(xana.xcore.x) v(xana.y) v(xana.eo1) v(xana.eo2) v(tread)
alterparam code1=$code1p
alterparam code2=$code2p
reset
option temp=$hold_temp
op
write fol_kp_hot.raw v(xana.xcore.x) v(xana.y) v(xana.eo1) v(xana.eo2) v(tread)
* 2. hold, regulation enabled, the wells from the transient's levels
alterparam code1=$code1
alterparam code2=$code2
alterparam smp=0
alterparam regdis=0
alterparam nw1=$hw1
alterparam nw2=$hw2
alterparam nws1=$hws1
alterparam nws1b=$hws1b
alterparam nws2=$hws2
alterparam nws2b=$hws2b
reset
option temp=$hold_temp
op
write op_en.raw $saved v(tread)
* 3. capacitance of the held node
ac lin 1 10 10
write ac_en.raw v(xana.xcore.x) v(xana.y)
* 4. the EAs' gain at 27 C, hold with regulation, the found codes
alterparam code1=$code1
alterparam code2=$code2
alterparam smp=0
alterparam regdis=0
alterparam nw1=$hw1
alterparam nw2=$hw2
alterparam nws1=$hws1
alterparam nws1b=$hws1b
alterparam nws2=$hws2
alterparam nws2b=$hws2b
reset
option temp=27
op
write op_27.raw v(xana.eo1) v(xana.eo2) v(xana.xcore.x) v(xana.y) v(xana.xcore.a) v(xana.xcore.b) v(tread)
alter @ihx[acmag]=0
alter @v.xana.vloop1[acmag]=1
ac lin 1 1m 1m
write a0_1v.raw v(xana.eo1) v(xana.eo1r) i(v.xana.vloop1)
alter @v.xana.vloop1[acmag]=0
alter @iinj1[acmag]=1
ac lin 1 1m 1m
write a0_1i.raw v(xana.eo1) v(xana.eo1r) i(v.xana.vloop1)
alter @iinj1[acmag]=0
alter @v.xana.vloop2[acmag]=1
ac lin 1 1m 1m
write a0_2v.raw v(xana.eo2) v(xana.eo2r) i(v.xana.vloop2)
alter @v.xana.vloop2[acmag]=0
alter @iinj2[acmag]=1
ac lin 1 1m 1m
write a0_2i.raw v(xana.eo2) v(xana.eo2r) i(v.xana.vloop2)
alter @iinj2[acmag]=0
* 5. noise at OUT in hold, regulation enabled, the found codes
alterparam code1=$code1
alterparam code2=$code2
alterparam smp=0
alterparam nw1=$hw1
alterparam nw2=$hw2
alterparam nws1=$hws1
alterparam nws1b=$hws1b
alterparam nws2=$hws2
alterparam nws2b=$hws2b
reset
option temp=$hold_temp
option sparse
noise v(out) ihx dec 10 0.5 150
write noise_total.raw onoise_total
setplot previous
write noise_spec.raw onoise_spectrum
.endc
.end
