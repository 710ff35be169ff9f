* amalf_bias start-up: three copies of the block in one transient
*   F: VDD ramps 0 to 3.0 V in 10 us from t=0 (the specification's case)
*   S: VDD ramps 0 to 3.0 V in 1 ms (the slowest ramp an integrator is likely to give)
*   Z: VDD at 3.0 V from t=0, core held in the zero-current state by .ic and released
* VREF: 1.5 V through 10 kOhm from t=0. Outputs loaded by diode PMOS as the consumers do.
* error_pct = 100*|I(IB_EA1, 100 us after the ramp ends... see below) / I(final) - 1|
*   F: I(100 us) against I(2 ms)   S: I(1.1 ms) against I(3 ms)   Z: I(100 us) against I(2 ms)
* cells: amalf_bias
.option gmin=1e-15
vddf vddf 0 pwl(0 0 10u {3.0 + 0})
vdds vdds 0 pwl(0 0 1m {3.0 + 0})
vddz vddz 0 {3.0 + 0}
vrs vrs 0 1.5
rvf vrs vref_f 10k
rvs vrs vref_s 10k
rvz vrs vref_z 10k
xbf vddf 0 vref_f ibf1 ibf2 ibfb idf1 idf2 amalf_bias
xbs vdds 0 vref_s ibs1 ibs2 ibsb ids1 ids2 amalf_bias
xbz vddz 0 vref_z ibz1 ibz2 ibzb idz1 idz2 amalf_bias
* loads: probe then diode PMOS (IB_EA1 through the probe that is measured)
vpf pf ibf1 0
xlf1 pf pf vddf vddf sg13_hv_pmos w=2u l=4u
xlf2 ibf2 ibf2 vddf vddf sg13_hv_pmos w=2u l=4u
xlfb ibfb ibfb vddf vddf sg13_hv_pmos w=4u l=4u
vpfd pfd idf1 0
xlf3 pfd pfd vddf vddf sg13_hv_pmos w=1u l=20u
xlf4 idf2 idf2 vddf vddf sg13_hv_pmos w=1u l=20u
vps ps ibs1 0
xls1 ps ps vdds vdds sg13_hv_pmos w=2u l=4u
xls2 ibs2 ibs2 vdds vdds sg13_hv_pmos w=2u l=4u
xlsb ibsb ibsb vdds vdds sg13_hv_pmos w=4u l=4u
xls3 ids1 ids1 vdds vdds sg13_hv_pmos w=1u l=20u
xls4 ids2 ids2 vdds vdds sg13_hv_pmos w=1u l=20u
vpz pz ibz1 0
xlz1 pz pz vddz vddz sg13_hv_pmos w=2u l=4u
xlz2 ibz2 ibz2 vddz vddz sg13_hv_pmos w=2u l=4u
xlzb ibzb ibzb vddz vddz sg13_hv_pmos w=4u l=4u
xlz3 idz1 idz1 vddz vddz sg13_hv_pmos w=1u l=20u
xlz4 idz2 idz2 vddz vddz sg13_hv_pmos w=1u l=20u
* Z: zero-current state (PMOS gates at VDD, NMOS gates at VSS, start-up node low)
.ic v(xbz.pg)=3.0 v(xbz.sb)=3.0 v(xbz.ng)=0 v(xbz.su)=0 v(xbz.og)=3.0 v(xbz.nd)=0
.control
save i(vpf) i(vpfd) i(vps) i(vpz) i(vddf) i(vdds) i(vddz) v(xbf.su) v(xbs.su) v(xbz.su) v(xbf.a) v(xbs.a) v(xbz.a)
tran 0.5u 3m 0 5u
meas tran if100 find i(vpf) at=100u
meas tran if2m  find i(vpf) at=2m
meas tran is11 find i(vps) at=1.1m
meas tran is3m find i(vps) at=3m
meas tran iz100 find i(vpz) at=100u
meas tran iz2m  find i(vpz) at=2m
meas tran id100 find i(vpfd) at=100u
meas tran id2m  find i(vpfd) at=2m
meas tran af2m find v(xbf.a) at=2m
meas tran suf2m find v(xbf.su) at=2m
meas tran iddf2m find i(vddf) at=2m
let ef = 100*abs(if100/if2m - 1)
let es = 100*abs(is11/is3m - 1)
let ed = 100*abs(id100/id2m - 1)
let ez = 100*abs(iz100/iz2m - 1)
echo "bias_startup.error_pct = $&ef   (10 us ramp: I(IB_EA1) at 100 us $&if100, at 2 ms $&if2m)"
echo "bias_startup.slow_error_pct = $&es   (1 ms ramp: at 1.1 ms $&is11, at 3 ms $&is3m)"
echo "bias_startup.idac_error_pct = $&ed   (10 us ramp, I(IDAC1): at 100 us $&id100, at 2 ms $&id2m)"
echo "bias_startup.zero_error_pct = $&ez   (from the zero state: at 100 us $&iz100, at 2 ms $&iz2m)"
echo "bias_startup.after: A $&af2m V, SU $&suf2m V, I(VDD) $&iddf2m A"
.endc
.end
