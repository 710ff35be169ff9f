* amalf_sampler with amalf_phase and ideal followers for the EAs: charge injection and clock
* feed-through onto the held node at the sample-to-hold edge (the residual-error budget: 0.3 mV).
* The EAs are ideal unity followers (EO = sensed node) so that only the switches act.
* cells: amalf_sampler amalf_phase
vdd vdd 0 {vdd}
vrefs vrefs 0 1.5
rref vrefs vref 10k
vin vin 0 1.6
vsmp smph 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
vreg regh 0 0
vc1 c1h 0 0
vc2 c2h 0 0
xph vdd 0 smph regh c1h c2h p1 p1b p2 p2b p3 p3b p6 p6b ws1 ws1b ws2 ws2b cal1 cal1b cal2 cal2b amalf_phase
xs vdd 0 vin vref x y a b eo1 eo2 en1 en2 w1 w2 p1 p1b p2 p2b p3 p3b p6 p6b ws1 ws1b ws2 ws2b cal1 cal1b cal2 cal2b amalf_sampler
* followers, ideal near 1.5 V and bounded to the rails (an unbounded one lets the operating-point
* iteration run the wells far past the rails), with 10 kOhm output resistance
b1 eo1i 0 v=1.5+1.5*tanh((v(x)-1.5)/1.5)
r1 eo1i eo1 10k
b2 eo2i 0 v=1.5+1.5*tanh((v(y)-1.5)/1.5)
r2 eo2i eo2 10k
cy y 0 50f
.option gmin=1e-15 method=gear
.tran 10n 200u
.control
run
meas tran vy_s find v(y) at=99u
meas tran vx_s find v(x) at=99u
meas tran vy_h find v(y) at=190u
meas tran vx_h find v(x) at=190u
let inj_mv = (vy_h - 1.5)*1e3
print inj_mv
let fx = v(x) - v(w1)
meas tran fwd_x_w1 max fx
.endc
.end
