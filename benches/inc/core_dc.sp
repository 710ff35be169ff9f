* AMALF core with its bias and buffer, the switch drives held at DC 3.3 V logic levels (no phase
* block, no level shifters, no controller): the common part of the operating-point benches (leakage,
* loop). In a static state the phase block's outputs are these very levels; leaving it out keeps the
* operating point solvable (with amalf_phase's gates in the netlist ngspice's gmin and source stepping
* fail: doc/failures.md). Parameters: smp (1 sample, 0 hold), regdis, codes code1, code2 (0..31).
.param smp=0 regdis=0 code1=16 code2=16
vdd vdd 0 {vdd}
vrefs vrefs 0 1.5
rref vrefs vref 10k
* electrode: the DC level behind the IEC 60601-2-27 electrode-imbalance network
vvin vinsrc 0 1.5
relec vinsrc vin 51k
celec vinsrc vin 47n
* phases as amalf_phase makes them in a static state: P1 = S, P2 = S or (H and REGD), P3 = H,
* P6 = H and not REGD, WS = CAL or REGD (no CAL here)
vp1  p1  0 {vdd*smp}
vp1b p1b 0 {vdd*(1-smp)}
vp2  p2  0 {vdd*max(smp, regdis)}
vp2b p2b 0 {vdd*(1-max(smp, regdis))}
vp3  p3  0 {vdd*(1-smp)}
vp3b p3b 0 {vdd*smp}
vp6  p6  0 {vdd*(1-smp)*(1-regdis)}
vp6b p6b 0 {vdd*(1-(1-smp)*(1-regdis))}
vws  ws  0 {vdd*regdis}
vwsb wsb 0 {vdd*(1-regdis)}
vhi hi 0 {vdd}
vlo lo 0 0
* code bits, 3.3 V logic, and their complements
vc10 c1_0 0 {vdd*(floor(code1/1)-2*floor(code1/2))}
vc11 c1_1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vc12 c1_2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vc13 c1_3 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
vc14 c1_4 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
vc20 c2_0 0 {vdd*(floor(code2/1)-2*floor(code2/2))}
vc21 c2_1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vc22 c2_2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vc23 c2_3 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
vc24 c2_4 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
ec10 c1b_0 0 hi c1_0 1
ec11 c1b_1 0 hi c1_1 1
ec12 c1b_2 0 hi c1_2 1
ec13 c1b_3 0 hi c1_3 1
ec14 c1b_4 0 hi c1_4 1
ec20 c2b_0 0 hi c2_0 1
ec21 c2b_1 0 hi c2_1 1
ec22 c2b_2 0 hi c2_2 1
ec23 c2b_3 0 hi c2_3 1
ec24 c2b_4 0 hi c2_4 1
xcore vdd 0 vin vref y eo1 eo1r eo2 eo2r ib1 ib2 iref1 iref2
+ p1 p1b p2 p2b p3 p3b p6 p6b ws wsb ws wsb lo hi lo hi
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1b_0 c1b_1 c1b_2 c1b_3 c1b_4
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2b_0 c2b_1 c2b_2 c2b_3 c2b_4 amalf_core
xbias vdd 0 vref ib1 ib2 ibb iref1 iref2 amalf_bias
xbuf vdd 0 y out ibb amalf_buf
* every poly resistor's thermal node (the kit's r3_cmc model, self-heating off) starts at zero:
* without this, gmin stepping fails at ff_hot ('singular matrix' at the R_D chain) and the operating
* point falls back to a transient one
.nodeset v(xbuf.xr3.dt)=0 v(xbuf.xr4.dt)=0 v(xbuf.xrz.dt)=0 v(xcore.xea1.xrz.dt)=0 v(xcore.xea2.xrz.dt)=0
.nodeset v(xbias.xrb.dt)=0 v(xbias.xrd1.dt)=0 v(xbias.xrd2.dt)=0 v(xbias.xrd3.dt)=0
+ v(xbias.xrd4.dt)=0 v(xbias.xrd5.dt)=0 v(xbias.xrd6.dt)=0 v(xbias.xrd7.dt)=0 v(xbias.xrd8.dt)=0
+ v(xbias.xrd9.dt)=0 v(xbias.xrd10.dt)=0 v(xbias.xrd11.dt)=0 v(xbias.xrd12.dt)=0 v(xbias.xrd13.dt)=0
+ v(xbias.xrd14.dt)=0 v(xbias.xrd15.dt)=0 v(xbias.xrd16.dt)=0 v(xbias.xrd17.dt)=0
+ v(xbias.xrd18.dt)=0 v(xbias.xrd19.dt)=0 v(xbias.xrd20.dt)=0 v(xbias.xrd21.dt)=0
+ v(xbias.xrd22.dt)=0 v(xbias.xrd23.dt)=0 v(xbias.xrd24.dt)=0 v(xbias.xrd25.dt)=0
+ v(xbias.xrd26.dt)=0 v(xbias.xrd27.dt)=0 v(xbias.xrd28.dt)=0 v(xbias.xrd29.dt)=0
+ v(xbias.xrd30.dt)=0 v(xbias.xrd31.dt)=0 v(xbias.xrd32.dt)=0 v(xbias.xrd33.dt)=0
+ v(xbias.xrd34.dt)=0 v(xbias.xrd35.dt)=0 v(xbias.xrd36.dt)=0 v(xbias.xrd37.dt)=0
cadc out 0 2p
