* AMALF regulation: residual switch-terminal voltage after trim, on one mismatch draw (a sample).
* 1. Transient at the bench temperature: trim (both SARs through the controller), 1 ms sample, 5 ms
*    hold; the voltages across the off hold-side switches, A - X (S1) and B - Y (S4), at 4 ms of hold.
* 2. A second transient in the sample phase with the codes stepped by hand (the bench's manual
*    override, 100 us a code after 1 ms of power-up): each EA's follower error EO - sensed node at
*    every code 0..31, for the ideal code (the code that
*    minimises the follower's error; R1: the found code must be within one code of it) and the
*    pre-trim offset (the error with no trim, midway between codes 15 and 16).
* benches/regulation.py reads the 'sweep', 'found' and 'hold' lines and prints the figures.
* cells: amalf_sampler amalf_phase amalf_ea amalf_trimdac amalf_buf amalf_bias amalf_lsup amalf_lsdn
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
.param t_az={252*tclk} ncyc=254
.option gmin=1e-15 reltol=1e-4
.control
set filetype=binary
tran 1u 12.7m 0 20u uic
let n = length(time) - 1
let c1 = (v(d1_0)[n] gt 0.6) + 2*(v(d1_1)[n] gt 0.6) + 4*(v(d1_2)[n] gt 0.6) + 8*(v(d1_3)[n] gt 0.6) + 16*(v(d1_4)[n] gt 0.6)
let c2 = (v(d2_0)[n] gt 0.6) + 2*(v(d2_1)[n] gt 0.6) + 4*(v(d2_2)[n] gt 0.6) + 8*(v(d2_3)[n] gt 0.6) + 16*(v(d2_4)[n] gt 0.6)
meas tran ax find v(xana.xcore.a) at=11.69m
meas tran xx find v(xana.xcore.x) at=11.69m
meas tran bb find v(xana.xcore.b) at=11.69m
meas tran yy find v(xana.y) at=11.69m
let s1 = (ax - xx)*1e3
let s4 = (bb - yy)*1e3
echo "found $&c1 $&c2"
echo "hold $&s1 $&s4"
write regulation.raw v(smp) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
alterparam man=1
reset
tran 1u 4.3m 0 20u uic
let k = 0
while k < 32
  let tk = 1m + (k + 0.9)*100u
  meas tran eo1k find v(xana.eo1) at=$&tk
  meas tran xk find v(xana.xcore.x) at=$&tk
  meas tran eo2k find v(xana.eo2) at=$&tk
  meas tran yk find v(xana.y) at=$&tk
  let e1 = (eo1k - xk)*1e3
  let e2 = (eo2k - yk)*1e3
  echo "sweep $&k $&e1 $&e2"
  let k = k + 1
end
.endc
.end
