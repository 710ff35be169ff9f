* AMALF hold: trim at 27 C, then 1 s of hold at the bench temperature, on one mismatch draw
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
* null hold: the same 5 pF from VIN behind an ideal open, the bench's numerical floor
xcn xn vin cap_cmim w=57.74u l=57.74u
ixn 0 xnref pwl(0 0 10u {1.5/10k})
rxn xnref 0 10k
snull xn xnref smp 0 swnull
* roff 1e18 meets no operating point: every transient starts from uic
.model swnull sw(vt=0.6 vh=0.01 ron=1k roff=1e18)
* the circuit temperature of each transient, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
.option gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7
.control
set filetype=binary
* kept before option temp moves it (design review F8)
set hold_temp = $temp
echo "bench temperature: $hold_temp C"
* 1. production trim at 27 C
option temp=27
* abstol 1e-14 for the trim: it yields codes, and at 1e-16 the kit resistors' currents stall it
option gmin=1e-16 abstol=1e-14
* the floating MIMs' 55 mOhm branch at 10 Ohm: its round-off drifts a floating node (doc/failures.md)
alter @r.{$holdcap}.r1[resistance]=10
alter @r.xcn.r1[resistance]=10
tran 1u 6.9m 0 5u uic
let n = length(time) - 1
let c1 = (v(d1_0)[n] gt 0.6) + 2*(v(d1_1)[n] gt 0.6) + 4*(v(d1_2)[n] gt 0.6) + 8*(v(d1_3)[n] gt 0.6) + 16*(v(d1_4)[n] gt 0.6)
let c2 = (v(d2_0)[n] gt 0.6) + 2*(v(d2_1)[n] gt 0.6) + 4*(v(d2_2)[n] gt 0.6) + 8*(v(d2_3)[n] gt 0.6) + 16*(v(d2_4)[n] gt 0.6)
let done = v(trim_done)[n] gt 0.6
let tt = v(tread)[n]
let np = n + 1
set code1 = "$&c1"
set code2 = "$&c2"
echo "trim_code1 = $code1"
echo "trim_code2 = $code2"
echo "trim_done = $&done"
echo "trim_temp_c = $&tt"
echo "trim_points = $&np"
write trim.raw v(smp) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
* 2. the hold at the bench temperature, the 27 C codes loaded through code_load
alterparam trim=0
alterparam load=1
alterparam code1=$code1
alterparam code2=$code2
alterparam t_az=1.220703125e-3
alterparam ncyc=8
reset
option temp=$hold_temp
option gmin=1e-16 abstol=1e-16
alter @r.{$holdcap}.r1[resistance]=10
alter @r.xcn.r1[resistance]=10
tran 1u 1.0222 0 5m uic
let n = length(time) - 1
let th = v(tread)[n]
let np = n + 1
let l1 = (v(d1_0)[n] gt 0.6) + 2*(v(d1_1)[n] gt 0.6) + 4*(v(d1_2)[n] gt 0.6) + 8*(v(d1_3)[n] gt 0.6) + 16*(v(d1_4)[n] gt 0.6)
let l2 = (v(d2_0)[n] gt 0.6) + 2*(v(d2_1)[n] gt 0.6) + 4*(v(d2_2)[n] gt 0.6) + 8*(v(d2_3)[n] gt 0.6) + 16*(v(d2_4)[n] gt 0.6)
echo "hold_temp_c = $&th"
echo "hold_code1 = $&l1"
echo "hold_code2 = $&l2"
echo "hold_points = $&np"
write hold.raw v(smp) v(out) v(xn) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
* first hold ends (benches/bench.py --first-hold leaves out the two reruns below)
* 3. the same hold, trtol 0.7 (ngspice holds the base at 1 with XSPICE devices)
reset
option temp=$hold_temp
option gmin=1e-16 abstol=1e-16 trtol=0.7
alter @r.{$holdcap}.r1[resistance]=10
alter @r.xcn.r1[resistance]=10
tran 1u 1.0222 0 5m uic
let n = length(time) - 1
let th = v(tread)[n]
let np = n + 1
echo "hold_trtol_lo_temp_c = $&th"
echo "hold_trtol_lo_points = $&np"
write hold_trtol_lo.raw v(smp) v(out) v(xn)
* 4. the same hold, abstol a decade higher (a decade lower stalls the r3_cmc resistors)
reset
option temp=$hold_temp
option gmin=1e-16 abstol=1e-15 trtol=1
alter @r.{$holdcap}.r1[resistance]=10
alter @r.xcn.r1[resistance]=10
tran 1u 1.0222 0 5m uic
let n = length(time) - 1
let th = v(tread)[n]
let np = n + 1
echo "hold_abstol_hi_temp_c = $&th"
echo "hold_abstol_hi_points = $&np"
write hold_abstol_hi.raw v(smp) v(out) v(xn)
.endc
.end
