* amalf_core alone, extracted: both EAs as followers in the sample phase, trim code 16
* Ideal bias sinks stand in for amalf_bias (I_B 0.5 uA, I_DREF 120 nA, their tt values); VREF through
* its 10 kOhm; in sample S1/S2 (S4/S5) hold X (Y) at VREF with no DC current, so each EA's follower
* error is its output against VREF. Code 16 puts half a step (+0.25 mV at tt) on top of the
* systematic offset.
vdd vdd 0 {vdd}
vrefs vrefs 0 1.5
rref vrefs vref 10k
vvin vin 0 1.5
vhi hi 0 {vdd}
vlo lo 0 0
ib1 ib1 0 0.5u
ib2 ib2 0 0.5u
ir1 iref1 0 120n
ir2 iref2 0 120n
* EA outputs joined to the sampler's side of the loop-break pins, as amalf_ana does
vj1 eo1r eo1 0
vj2 eo2r eo2 0
* sample phase: P1, P2 high, P3, P6 low; wells on the EA outputs (WS low); no trim (CAL low)
xcore vdd 0 vin vref y eo1 eo1r eo2 eo2r ib1 ib2 iref1 iref2
+ hi lo hi lo lo hi lo hi lo hi lo hi lo hi lo hi
+ lo lo lo lo hi hi hi hi hi lo
+ lo lo lo lo hi hi hi hi hi lo amalf_core
.control
op
let e1 = 1000*(v(eo1) - v(vref))
let e2 = 1000*(v(eo2) - v(vref))
echo "ea1_error_mv = $&e1"
echo "ea2_error_mv = $&e2"
.endc
.end
