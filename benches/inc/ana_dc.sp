* AMALF top level held in fixed logic states, no controller (startup, supply, residual_mc)
* Parameters a deck may set: smp (1 sample, 0 hold) until tsmp and smp2 after it, regdis, cal1, cal2
* (0 or 1), the codes code1 and code2 (0 to 31), the electrode's level vin, VDD's final level vsup,
* and probe = 1 for the supplies' current probes.
.param smp=0 smp2=0 tsmp=1 regdis=0 cal1=0 cal2=0 code1=16 code2=16 vin=1.5 vsup={vdd}
.param rdrv=3k probe=0

* Every source is a Norton equivalent (a current source across its source resistance), as in
* benches/inc/ctrl.sp: a voltage source's current is an unknown that Newton's test holds to abstol,
* and at the hold benches' 1e-16 that stalls the steps (doc/failures.md). Every source starts at 0 at
* t = 0 but the logic pins; the start-up and supply benches start with uic from 0 V, the residual
* bench from the operating point at t = 0. VDDD comes up in 2 us, ahead of VDD, so the level
* shifters' pull-downs are on before VDD rises.

* supplies
* The supply bench sets probe = 1, which puts a 0 V probe between each Norton source and its pins,
* because the microamperes drawn would be lost in the source's and its 1 Ohm's amperes. Other decks
* leave the probes out, so no source current is an unknown.
.if (probe == 1)
iddd 0 vdddn pwl(0 0 2u {vddd})
rddd vdddn 0 1
vpddd vdddn vddd 0
idd 0 vddn pwl(0 0 10u {vsup})
rdd vddn 0 1
vpdd vddn vdd 0
.else
iddd 0 vddd pwl(0 0 2u {vddd})
rddd vddd 0 1
idd 0 vdd pwl(0 0 10u {vsup})
rdd vdd 0 1
.endif

* reference
irefs 0 vref pwl(0 0 10u {1.5/10k})
rref vref 0 10k

* electrode: the DC level behind the electrode-imbalance network (51 kOhm, 47 nF) of the ECG
* monitoring standard named in benches/inc/ctrl.sp
ivin 0 ve pwl(0 0 10u {vin})
rvs ve 0 1
relec ve vin 51k
celec ve vin 47n

* logic inputs: a standard cell's drive, at their levels from t = 0 as the controller's bridges in
* benches/inc/ctrl.sp are (ramped with VDDD, the zero-current start-up with the kick removed stopped
* at 1.8 us with 'timestep too small' at ss_cold); SMP changes from smp to smp2 at tsmp, 3 ns edge
ismp 0 smp pwl(0 {smp*vddd/rdrv} {tsmp} {smp*vddd/rdrv} {tsmp+3n} {smp2*vddd/rdrv})
iregd 0 regdis {regdis*vddd/rdrv}
ical1 0 cal1 {cal1*vddd/rdrv}
ical2 0 cal2 {cal2*vddd/rdrv}
id10 0 d1_0 {vddd/rdrv*(floor(code1/1)-2*floor(code1/2))}
id11 0 d1_1 {vddd/rdrv*(floor(code1/2)-2*floor(code1/4))}
id12 0 d1_2 {vddd/rdrv*(floor(code1/4)-2*floor(code1/8))}
id13 0 d1_3 {vddd/rdrv*(floor(code1/8)-2*floor(code1/16))}
id14 0 d1_4 {vddd/rdrv*(floor(code1/16)-2*floor(code1/32))}
id20 0 d2_0 {vddd/rdrv*(floor(code2/1)-2*floor(code2/2))}
id21 0 d2_1 {vddd/rdrv*(floor(code2/2)-2*floor(code2/4))}
id22 0 d2_2 {vddd/rdrv*(floor(code2/4)-2*floor(code2/8))}
id23 0 d2_3 {vddd/rdrv*(floor(code2/8)-2*floor(code2/16))}
id24 0 d2_4 {vddd/rdrv*(floor(code2/16)-2*floor(code2/32))}
rsmp smp 0 {rdrv}
rregd regdis 0 {rdrv}
rcal1 cal1 0 {rdrv}
rcal2 cal2 0 {rdrv}
rd10 d1_0 0 {rdrv}
rd11 d1_1 0 {rdrv}
rd12 d1_2 0 {rdrv}
rd13 d1_3 0 {rdrv}
rd14 d1_4 0 {rdrv}
rd20 d2_0 0 {rdrv}
rd21 d2_1 0 {rdrv}
rd22 d2_2 0 {rdrv}
rd23 d2_3 0 {rdrv}
rd24 d2_4 0 {rdrv}

xana vdd vddd 0 vin vref out smp regdis cal1 cal2 d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4
+ cmp1 cmp2 amalf_ana
cadc out 0 2p
