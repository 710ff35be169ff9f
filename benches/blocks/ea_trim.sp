* amalf_ea + amalf_trimdac: follower error against the trim code, the trim step and its flatness
* over temperature (design review R4), code polarity, DNL in steps.
* cells: amalf_ea amalf_trimdac
* The EA is a unity follower: INP at 1.5 V, OUT back to INN through a 30 kOhm switch, 500 fF on OUT.
* IOP -> TRP, ION -> TRN. I_B and I_DREF are ideal sinks that follow the bias's laws, with
* R(T) = 1 - 2300e-6*(T-300.15) + 2.1e-6*(T-300.15)^2 (rhigh; T in kelvin, T - 300.15 = temper - 27):
*   I_B(T) = 0.5u*(T/300.15)*R(300.15)/R(T),  I_DREF(T) = 120n*R(300.15)/R(T).
* The code is a DC voltage turned into the bits D4..D0 (and complements) by B-sources, swept 0..31 at
* 0, 27 and 70 C (the corner's process and supply). step = (e(31) - e(0))/31, the mean of the error
* per code; the nominal step is 0.5 mV.
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vinp inp  0 1.5
vcal cal  0 0
vcalb calb 0 {vdd}
vcode code 0 0
bib  ib   0 i = 0.5u*(temper+273.15)/300.15/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
bref iref 0 i = 120n/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
bd0  d0  0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bd1  d1  0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd2  d2  0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd3  d3  0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd4  d4  0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd0b d0b 0 v = {vdd} - v(d0)
bd1b d1b 0 v = {vdd} - v(d1)
bd2b d2b 0 v = {vdd} - v(d2)
bd3b d3b 0 v = {vdd} - v(d3)
bd4b d4b 0 v = {vdd} - v(d4)
xea  vdd  0 inp inn out ib trp trn cal calb amalf_ea
xdac vdda 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b trp trn cal calb amalf_trimdac
rsw  out inn 30k
cl   out 0 500f
.control
foreach t 0 27 70
  option temp = $t
  dc vcode 0 31 1
  let e = (v(out) - v(inp))*1e3
  write ea_trim_T{$t}.raw e
  let step = (e[31] - e[0])/31
  let steps = e[1,31] - e[0,30]
  let dnl = vecmax(abs(steps/step - 1))
  let e0 = e[0]
  let e15 = e[15]
  let e16 = e[16]
  let e31 = e[31]
  let ecen = (e15 + e16)/2
  echo "ea_trim.T$t: error_mv code0 $&e0 code15 $&e15 code16 $&e16 code31 $&e31"
  echo "ea_trim.T$t: step_mv = $&step  dnl_max_steps = $&dnl  offset at code 15.5 (mV) $&ecen"
end
.endc
.end
