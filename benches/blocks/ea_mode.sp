* amalf_ea: return from trim mode to the follower (CAL falls), with the DAC at mid-code current.
* cells: amalf_ea
* 0..100 us: trim mode as in the sampler (CAL high, INN on INP's node through a selector, OUT open
* but for the read-back gate), INP - INN = 0 so OUT rests at a rail or in between; the compensation
* branch's inner node is grounded. At 100 us CAL falls (5 ns edges), the selector opens and the
* 30 kOhm feedback switch closes: the time for OUT to settle within 1 mV and 0.1 mV of its final value
* is printed, with the largest excursion of OUT after the mode change.
vdd  vdd  0 {vdd}
vdac vdac 0 {vdd}
vinp inp  0 1.5
vcal cal  0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
bcalb calb 0 v = {vdd} - v(cal)
x1   vdd 0 inp inn out ib trp trn cal calb amalf_ea
bib  ib 0 i = 0.5u*(temper+273.15)/300.15/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
btp  vdac trp i = 15.5*120n/42/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
btn  vdac trn i = 15.5*120n/42/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
* S6-like feedback switch (on when CAL low) and trim selector (on when CAL high)
sfb  out inn calb 0 swm
ssel inp inn cal 0 swsel
.model swm sw(vt={vdd/2} vh=0 ron=30k roff=1e13)
.model swsel sw(vt={vdd/2} vh=0 ron=10k roff=1e13)
cl   out 0 500f
.option reltol=1e-4
.control
tran 0.02u 400u 0 0.2u
meas tran vtrim find v(out) at=99u
meas tran vfin find v(out) at=399u
let dv = abs(v(out) - vfin)
meas tran dvmax max dv from=100u to=400u
meas tran t1mv when dv=1m fall=last
meas tran t01mv when dv=0.1m fall=last
let s1 = (t1mv - 100u)*1e6
let s01 = (t01mv - 100u)*1e6
let err = (vfin - 1.5)*1e3
echo "ea_mode.out_in_trim_v = $&vtrim"
echo "ea_mode.max_excursion_v = $&dvmax"
echo "ea_mode.settle_1mv_us = $&s1"
echo "ea_mode.settle_0p1mv_us = $&s01"
echo "ea_mode.final_error_mv = $&err"
.endc
.end
