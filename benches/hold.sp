* AMALF hold: production trim at 27 C, the code applied, a 1 ms sample, and a 1 s hold at the bench
* temperature, on one mismatch draw (R4: one parse of the deck). The code found in the first analysis
* is put on amalf_ana's code pins by the bench in the second (the controller's code_load is tested in
* logic/tests; driving it here would need the clock under the hold's tight tolerances). Drift of OUT from 10 ms to 1 s of hold:
* benches/drift.py. A null node XN (the same 5 pF, every switch an ideal open once SMP falls) runs in
* the same transient, with the same tolerances, as the numerical floor of the drift (R5).
* gmin and abstol at 1e-16 (every hold bench) and vntol 1e-7 for the hold analysis.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
* the null hold: C from VIN to XN, charged to 1.5 V while SMP is high, then an ideal open switch
xcn xn vin cap_cmim w=57.74u l=57.74u
vnull xnref 0 1.5
snull xn xnref smp 0 swnull
.model swnull sw(vt=0.6 vh=0.01 ron=1k roff=1e18)
.option gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7
* the bench temperature, read back before the trim moves it to 27 C
btemp tbench 0 v=temper
.control
set filetype=binary
op
let tbench = v(tbench)
* 1. production trim at 27 C; the found codes are read off the controller's outputs at the end.
*    The trim needs no leakage accuracy: it runs at ngspice's usual tolerances (the netlist's tight
*    ones come back with the reset before the hold)
option temp=27
option gmin=1e-12 abstol=1e-12 vntol=1e-6 chgtol=1e-14
tran 1u 6.9m 0 20u uic
let n = length(time) - 1
let code1 = (v(d1_0)[n] gt 0.6) + 2*(v(d1_1)[n] gt 0.6) + 4*(v(d1_2)[n] gt 0.6) + 8*(v(d1_3)[n] gt 0.6) + 16*(v(d1_4)[n] gt 0.6)
let code2 = (v(d2_0)[n] gt 0.6) + 2*(v(d2_1)[n] gt 0.6) + 4*(v(d2_2)[n] gt 0.6) + 8*(v(d2_3)[n] gt 0.6) + 16*(v(d2_4)[n] gt 0.6)
let done = v(trim_done)[n] gt 0.6
echo "trim_code1 = $&code1"
echo "trim_code2 = $&code2"
echo "trim_done = $&done"
write trim.raw v(smp) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
* 2. at the bench temperature: power up again with the 27 C code on the code pins (the bench's hand
*    override: no clock runs, so the tight hold tolerances cost nothing before the hold), sample
*    1.22 ms, hold 1.02 s
alterparam trim=0
alterparam hand=1
alterparam mcode1=$&code1
alterparam mcode2=$&code2
alterparam t_az=1.220703125e-3
alterparam ncyc=1
reset
option temp=$&tbench
tran 1u 1.0222 0 5m uic
write hold.raw v(smp) v(out) v(xn) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
.endc
.end
