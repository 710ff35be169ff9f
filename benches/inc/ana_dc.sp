* AMALF top level held in one state by DC logic levels (no controller): the common part of the
* short transient benches without the controller (supply, start-up, residual_mc). Parameters: smp
* (1 sample, 0 hold; smp2 after tsmp), regdis, cal1, cal2 (0 or 1), the codes code1, code2 (0..31,
* default mid-scale 16) and vsup, the level VDD ramps to (the corner's vdd unless a bench sets it);
* vdd0 is VDD at t = 0 (0: a power-up ramp); tramp the ramp's length (10 us; a bench whose ramp is
* not specified ends it inside the pacing's 5 us). VREF comes from a 1.5 V source through 10 kOhm;
* the buffer drives the ADC's 2 pF sampling capacitor.
.param smp=0 smp2=0 tsmp=1 regdis=0 cal1=0 cal2=0 code1=16 code2=16 vin=1.5 vsup={vdd} vdd0=0 tramp=10u
* supplies, reference and input ramp up over the first tramp: a transient that includes this file
* starts with uic from all nodes at 0 V (a power-up), not an operating point (doc/failures.md)
vdd vdd 0 pwl(0 {vdd0} {tramp} {vsup})
vddd vddd 0 pwl(0 0 {tramp} {vddd})
vrefs vrefs 0 pwl(0 0 {tramp} 1.5)
rref vrefs vref 10k
* power-up pacing: ngspice cannot take the first microseconds of the supply ramp, where every hv
* device is below threshold, in the steps its error control picks (it stops with 'timestep too
* small'); this source's 4 ns pulses, for the first 5 us only, force small steps there and drive
* nothing but its own resistor (doc/failures.md)
vpace pace 0 pulse(0 1 0 1n 1n 1n 4n 1250)
rpace pace 0 1k
* electrode: the DC level under test behind the IEC 60601-2-27 electrode-imbalance network
vvin vinsrc 0 pwl(0 0 {tramp} {vin})
relec vinsrc vin 51k
celec vinsrc vin 47n
* SMP: smp until tsmp, then smp2 (a transient bench starts in sample and goes to hold)
vsmp smp 0 pwl(0 0 {tramp} {smp*vddd} {tsmp} {smp*vddd} {tsmp+5n} {smp2*vddd})
vregd regdis 0 pwl(0 0 {tramp} {regdis*vddd})
vcal1 cal1 0 pwl(0 0 {tramp} {cal1*vddd})
vcal2 cal2 0 pwl(0 0 {tramp} {cal2*vddd})
vd10 d1_0 0 pwl(0 0 {tramp} {vddd*(floor(code1/1)-2*floor(code1/2))})
vd11 d1_1 0 pwl(0 0 {tramp} {vddd*(floor(code1/2)-2*floor(code1/4))})
vd12 d1_2 0 pwl(0 0 {tramp} {vddd*(floor(code1/4)-2*floor(code1/8))})
vd13 d1_3 0 pwl(0 0 {tramp} {vddd*(floor(code1/8)-2*floor(code1/16))})
vd14 d1_4 0 pwl(0 0 {tramp} {vddd*(floor(code1/16)-2*floor(code1/32))})
vd20 d2_0 0 pwl(0 0 {tramp} {vddd*(floor(code2/1)-2*floor(code2/2))})
vd21 d2_1 0 pwl(0 0 {tramp} {vddd*(floor(code2/2)-2*floor(code2/4))})
vd22 d2_2 0 pwl(0 0 {tramp} {vddd*(floor(code2/4)-2*floor(code2/8))})
vd23 d2_3 0 pwl(0 0 {tramp} {vddd*(floor(code2/8)-2*floor(code2/16))})
vd24 d2_4 0 pwl(0 0 {tramp} {vddd*(floor(code2/16)-2*floor(code2/32))})
xana vdd vddd 0 vin vref out smp regdis cal1 cal2 d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ cmp1 cmp2 amalf_ana
cadc out 0 2p
