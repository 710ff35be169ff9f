* AMALF top level (amalf_ana, real phase block and level shifters) at DC logic levels, as an operating point.
* The common part of the operating-point benches. Each 1.2 V logic input comes from its own DC source
* through 3 kOhm, the output resistance of a small sg13g2_stdcell driver at VDDD. VREF: 1.5 V through
* 10 kOhm. VIN: the electrode network (51 kOhm in parallel with 47 nF) in series with the DC offset
* vos. OUT: the ADC's 2 pF. Parameters (the state): smp, regdis, cal1, cal2 (0 or 1), code1, code2
* (0..31), vos (V); hi1, hi2 (0 or 1): under CALk, the rail that EAk's output is expected at.
* Change the state with alterparam and reset, not alter: the nodesets below follow the parameters,
* and the operating point needs them (doc/failures.md). Solve with `.option klu nodedamping`.
* In hold X and Y float: a bench that solves the hold state adds its own DC path (design review R8),
* a resistor, not an inductor or a 0 V source (a branch element on X stops the sample-phase ops).
.param smp=1 regdis=0 cal1=0 cal2=0 code1=16 code2=16 vos=0 hi1=0 hi2=0
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vrefs vrefs 0 1.5
rref vrefs vref 10k
* electrode: DC offset source, then 51 kOhm || 47 nF
vel vel 0 {1.5+vos}
rel vel vin 51k
cel vel vin 47n
* phase requests, each through a standard cell's drive
vsmp smp_s 0 {vddd*smp}
rsmp smp_s smp 3k
vregd regd_s 0 {vddd*regdis}
rregd regd_s regdis 3k
vcal1 cal1_s 0 {vddd*cal1}
rcal1 cal1_s cal1 3k
vcal2 cal2_s 0 {vddd*cal2}
rcal2 cal2_s cal2 3k
* trim codes, bit k of code1 on vd1_k, of code2 on vd2_k
vd1_0 d1_0s 0 {vddd*(floor(code1/1)-2*floor(code1/2))}
vd1_1 d1_1s 0 {vddd*(floor(code1/2)-2*floor(code1/4))}
vd1_2 d1_2s 0 {vddd*(floor(code1/4)-2*floor(code1/8))}
vd1_3 d1_3s 0 {vddd*(floor(code1/8)-2*floor(code1/16))}
vd1_4 d1_4s 0 {vddd*(floor(code1/16)-2*floor(code1/32))}
vd2_0 d2_0s 0 {vddd*(floor(code2/1)-2*floor(code2/2))}
vd2_1 d2_1s 0 {vddd*(floor(code2/2)-2*floor(code2/4))}
vd2_2 d2_2s 0 {vddd*(floor(code2/4)-2*floor(code2/8))}
vd2_3 d2_3s 0 {vddd*(floor(code2/8)-2*floor(code2/16))}
vd2_4 d2_4s 0 {vddd*(floor(code2/16)-2*floor(code2/32))}
rd1_0 d1_0s d1_0 3k
rd1_1 d1_1s d1_1 3k
rd1_2 d1_2s d1_2 3k
rd1_3 d1_3s d1_3 3k
rd1_4 d1_4s d1_4 3k
rd2_0 d2_0s d2_0 3k
rd2_1 d2_1s d2_1 3k
rd2_2 d2_2s d2_2 3k
rd2_3 d2_3s d2_3 3k
rd2_4 d2_4s d2_4 3k
xana vdd vddd 0 vin vref out smp regdis cal1 cal2 d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ cmp1 cmp2 amalf_ana
cadc out 0 2p
* Starting guesses for the bias (the values the first cut kept in a file of their own, so that this file
* stands alone): the beta multiplier's gates, start-up node and V-to-I converter nodes.
.nodeset v(xana.xbias.pg)={vdd-0.5} v(xana.xbias.sb)={vdd-0.09} v(xana.xbias.ng)=0.95
+ v(xana.xbias.su)=0.01 v(xana.xbias.og)={vdd-0.84} v(xana.xbias.d1)={vdd-0.68}
+ v(xana.xbias.a)=1.5 v(xana.xbias.nd)=0.81 v(xana.xbias.tl)=0.64
* The nodes inside the bias's long-device stacks: the bleed's at its typical share of VDD, the NMOS
* stacks' at their typical levels above VSS.
.nodeset v(xana.xbias.s1)={2*vdd/3} v(xana.xbias.s2)={vdd/3} v(xana.xbias.s1_1)={vdd-0.18}
+ v(xana.xbias.s1_2)={vdd-0.12} v(xana.xbias.s1_3)={vdd-0.07} v(xana.xbias.s1_4)={vdd-0.03}
+ v(xana.xbias.s2_1)={2*vdd/3-0.18} v(xana.xbias.s2_2)={2*vdd/3-0.12}
+ v(xana.xbias.s2_3)={2*vdd/3-0.07} v(xana.xbias.s2_4)={2*vdd/3-0.03}
+ v(xana.xbias.s3_1)={vdd/3-0.18} v(xana.xbias.s3_2)={vdd/3-0.12} v(xana.xbias.s3_3)={vdd/3-0.07}
+ v(xana.xbias.s3_4)={vdd/3-0.03}
.nodeset v(xana.xbias.m3n_1)=0.08 v(xana.xbias.m4n_1)=0.08 v(xana.xbias.ob1a_1)=0.08
+ v(xana.xbias.ob1b_1)=0.08 v(xana.xbias.ob2a_1)=0.08 v(xana.xbias.ob2b_1)=0.08
+ v(xana.xbias.obba_1)=0.08 v(xana.xbias.obbb_1)=0.08 v(xana.xbias.obbc_1)=0.08
+ v(xana.xbias.obbd_1)=0.08 v(xana.xbias.su3_1)=0.005 v(xana.xbias.ct_1)=0.22
+ v(xana.xbias.ct_2)=0.17 v(xana.xbias.ct_3)=0.14 v(xana.xbias.ct_4)=0.12 v(xana.xbias.ct_5)=0.1
+ v(xana.xbias.ct_6)=0.08 v(xana.xbias.ct_7)=0.065 v(xana.xbias.ct_8)=0.05 v(xana.xbias.ct_9)=0.036
+ v(xana.xbias.ct_10)=0.023 v(xana.xbias.ct_11)=0.011 v(xana.xbias.ca1_1)=0.7
+ v(xana.xbias.ca1_2)=0.67 v(xana.xbias.ca1_3)=0.645 v(xana.xbias.ca2_1)=0.7
+ v(xana.xbias.ca2_2)=0.67 v(xana.xbias.ca2_3)=0.645 v(xana.xbias.cnd_1)=0.11
+ v(xana.xbias.cnd_2)=0.061 v(xana.xbias.cnd_3)=0.027 v(xana.xbias.od1a_1)=0.11
+ v(xana.xbias.od1a_2)=0.061 v(xana.xbias.od1a_3)=0.027 v(xana.xbias.od1b_1)=0.11
+ v(xana.xbias.od1b_2)=0.061 v(xana.xbias.od1b_3)=0.027 v(xana.xbias.od2a_1)=0.11
+ v(xana.xbias.od2a_2)=0.061 v(xana.xbias.od2a_3)=0.027 v(xana.xbias.od2b_1)=0.11
+ v(xana.xbias.od2b_2)=0.061 v(xana.xbias.od2b_3)=0.027
* Starting guesses that follow the state (the parameters above): each level shifter's latch
* (OUT, OUTB, and its low-side INB) and the phase block's nodes at their logic levels. The level
* shifters' cross-coupled latches are what stops the whole top level's operating point when Newton
* starts from 0 V (doc/failures.md); a nodeset only starts the iteration, the state is still solved
* in full. A bench that changes the state does it with alterparam and reset, so these follow.
.nodeset
+ v(xana.smp_h)={vdd*smp} v(xana.smp_hb)={vdd*(1-smp)} v(xana.xlsmp.inb)={vddd*(1-smp)}
+ v(xana.regd_h)={vdd*regdis} v(xana.regd_hb)={vdd*(1-regdis)} v(xana.xlreg.inb)={vddd*(1-regdis)}
+ v(xana.cal1_h)={vdd*cal1} v(xana.cal1_hb)={vdd*(1-cal1)} v(xana.xlc1.inb)={vddd*(1-cal1)}
+ v(xana.cal2_h)={vdd*cal2} v(xana.cal2_hb)={vdd*(1-cal2)} v(xana.xlc2.inb)={vddd*(1-cal2)}
+ v(xana.d1h_0)={vdd*(floor(code1/1)-2*floor(code1/2))} v(xana.d1hb_0)={vdd*(1-(floor(code1/1)-2*floor(code1/2)))} v(xana.xld10.inb)={vddd*(1-(floor(code1/1)-2*floor(code1/2)))}
+ v(xana.d1h_1)={vdd*(floor(code1/2)-2*floor(code1/4))} v(xana.d1hb_1)={vdd*(1-(floor(code1/2)-2*floor(code1/4)))} v(xana.xld11.inb)={vddd*(1-(floor(code1/2)-2*floor(code1/4)))}
+ v(xana.d1h_2)={vdd*(floor(code1/4)-2*floor(code1/8))} v(xana.d1hb_2)={vdd*(1-(floor(code1/4)-2*floor(code1/8)))} v(xana.xld12.inb)={vddd*(1-(floor(code1/4)-2*floor(code1/8)))}
+ v(xana.d1h_3)={vdd*(floor(code1/8)-2*floor(code1/16))} v(xana.d1hb_3)={vdd*(1-(floor(code1/8)-2*floor(code1/16)))} v(xana.xld13.inb)={vddd*(1-(floor(code1/8)-2*floor(code1/16)))}
+ v(xana.d1h_4)={vdd*(floor(code1/16)-2*floor(code1/32))} v(xana.d1hb_4)={vdd*(1-(floor(code1/16)-2*floor(code1/32)))} v(xana.xld14.inb)={vddd*(1-(floor(code1/16)-2*floor(code1/32)))}
+ v(xana.d2h_0)={vdd*(floor(code2/1)-2*floor(code2/2))} v(xana.d2hb_0)={vdd*(1-(floor(code2/1)-2*floor(code2/2)))} v(xana.xld20.inb)={vddd*(1-(floor(code2/1)-2*floor(code2/2)))}
+ v(xana.d2h_1)={vdd*(floor(code2/2)-2*floor(code2/4))} v(xana.d2hb_1)={vdd*(1-(floor(code2/2)-2*floor(code2/4)))} v(xana.xld21.inb)={vddd*(1-(floor(code2/2)-2*floor(code2/4)))}
+ v(xana.d2h_2)={vdd*(floor(code2/4)-2*floor(code2/8))} v(xana.d2hb_2)={vdd*(1-(floor(code2/4)-2*floor(code2/8)))} v(xana.xld22.inb)={vddd*(1-(floor(code2/4)-2*floor(code2/8)))}
+ v(xana.d2h_3)={vdd*(floor(code2/8)-2*floor(code2/16))} v(xana.d2hb_3)={vdd*(1-(floor(code2/8)-2*floor(code2/16)))} v(xana.xld23.inb)={vddd*(1-(floor(code2/8)-2*floor(code2/16)))}
+ v(xana.d2h_4)={vdd*(floor(code2/16)-2*floor(code2/32))} v(xana.d2hb_4)={vdd*(1-(floor(code2/16)-2*floor(code2/32)))} v(xana.xld24.inb)={vddd*(1-(floor(code2/16)-2*floor(code2/32)))}
+ v(xana.xph.smpb)={vdd*(1-smp)} v(xana.xph.smpi)={vdd*smp} v(xana.xph.s)={vdd*smp} v(xana.xph.h)={vdd*(1-smp)}
+ v(xana.xph.sd1)={vdd*(1-smp)} v(xana.xph.sd2)={vdd*smp} v(xana.xph.sd3)={vdd*(1-smp)} v(xana.xph.sd)={vdd*smp}
+ v(xana.xph.hd1)={vdd*smp} v(xana.xph.hd2)={vdd*(1-smp)} v(xana.xph.hd3)={vdd*smp} v(xana.xph.hd)={vdd*(1-smp)}
+ v(xana.xph.sb)={vdd*(1-smp)} v(xana.p1)={vdd*smp} v(xana.p1b)={vdd*(1-smp)} v(xana.xph.hb)={vdd*smp}
+ v(xana.p3)={vdd*(1-smp)} v(xana.p3b)={vdd*smp} v(xana.xph.regdb)={vdd*(1-regdis)} v(xana.xph.regd)={vdd*regdis}
+ v(xana.xph.hrn)={vdd*(1-(1-smp)*regdis)} v(xana.p2)={vdd*(1-(1-smp)*(1-regdis))} v(xana.p2b)={vdd*((1-smp)*(1-regdis))} v(xana.p6)={vdd*((1-smp)*(1-regdis))}
+ v(xana.p6b)={vdd*(1-(1-smp)*(1-regdis))} v(xana.pc1)={vdd*cal1} v(xana.pc1b)={vdd*(1-cal1)} v(xana.pc2)={vdd*cal2}
+ v(xana.pc2b)={vdd*(1-cal2)} v(xana.ws1b)={vdd*((1-cal1)*(1-regdis))} v(xana.ws1)={vdd*(1-(1-cal1)*(1-regdis))} v(xana.ws2b)={vdd*((1-cal2)*(1-regdis))}
+ v(xana.ws2)={vdd*(1-(1-cal2)*(1-regdis))}
* The sensed nodes, far terminals and EA outputs near VREF, each well at VDD when its selector ties it
* there (CAL_k or REG_DIS) and else on its EA's output: PSP has no junction limiting, so a first
* Newton step that swings a well or an EA output far from its sources forward-biases a p+ junction
* and stops the iteration. EA and buffer bias nodes at their typical levels below VDD or above VSS.
* An EA under CAL is a comparator whose output sits at a rail: its operating point solves only from
* a start at that rail (output and first-stage node TN, low when the output is high), so the bench
* gives the expected rail as hik; any start is only a start, the comparator has one DC solution.
.nodeset v(xana.xcore.x)=1.5 v(xana.y)=1.5 v(xana.xcore.a)=1.5 v(xana.xcore.b)=1.5
+ v(xana.xcore.en1)=1.5 v(xana.xcore.en2)=1.5
+ v(xana.xcore.w1)={1.5+(vdd-1.5)*(1-(1-cal1)*(1-regdis))}
+ v(xana.xcore.w2)={1.5+(vdd-1.5)*(1-(1-cal2)*(1-regdis))}
+ v(xana.xcore.tp1)=0.8 v(xana.xcore.tp2)=0.8
+ v(xana.xbuf.o1)={vdd-1.52} v(xana.xbuf.d2)={vdd-1.51} v(xana.xbuf.tl)=0.8 v(xana.xbuf.nb)=0.82
+ v(xana.xbuf.fb)=1.5 v(out)=1.5
+ v(xana.eo1)={1.5*(1-cal1)+vdd*cal1*hi1} v(xana.xcore.tn1)={0.75*(1-cal1)+cal1*(0.3*hi1+(vdd-1.3)*(1-hi1))}
+ v(xana.eo2)={1.5*(1-cal2)+vdd*cal2*hi2} v(xana.xcore.tn2)={0.75*(1-cal2)+cal2*(0.3*hi2+(vdd-1.3)*(1-hi2))}
* The trim DACs' reference nodes (nA currents, so a poor guess swings them by kilovolts in the first
* Newton steps), the buffer's and the bias's compensation nodes and the comparator shifters' inputs.
* Nets inside the core's blocks get none: the extracted core names them otherwise (doc/failures.md).
.nodeset v(xana.iref1)={vdd-0.6} v(xana.iref2)={vdd-0.6}
+ v(xana.xbuf.cz)=1.5 v(xana.xbuf.xcc.1)={vdd-1.52} v(xana.xbias.xcc.1)={vdd-0.84}
+ v(xana.xlcmp1.n1)=0 v(xana.xlcmp2.n1)=0
