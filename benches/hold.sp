* AMALF hold: production trim at 27 C, then the 1 s hold at the bench temperature, on one mismatch draw
* (R4: one parse of the deck). Four transients, each a power-up from 0 V (uic), gmin at 1e-16 or below:
* 1. trim at 27 C: the controller runs both SARs; the found codes are read off its code pins. Its
*    abstol is 1e-14: it yields codes, not a leakage, and at 1e-16 the currents of the kit resistors
*    (below) held every step of the clocked trim to 14 Newton iterations, so that the ff_hot trim did
*    not finish in 15 minutes (1.5 ms of it took 198 s, 42 s at 1e-14);
* 2. hold at the bench temperature: the 27 C codes go in through the controller's code_load (code_in =
*    the found codes), CLK stops after eight cycles, SMP = AZ (the controller's OR of AZ and trim-busy)
*    falls at 1.22 ms, then 1.02 s of hold; gmin = abstol = 1e-16 (every hold bench): the figure;
* 3. the same hold with trtol at 0.7, each step's truncation error held 1.4 times tighter. ngspice
*    lowers trtol from 7 to 1 in a circuit with XSPICE devices (the controller's d_cosim), so 1 is
*    the base and runs 2 and 4 use it. Neither trtol 0.1 or 0.3 nor reltol 1e-5 (with itl4 = 100 too)
*    gets through the controller's first clock edge at 15.26 us ('timestep too small'). A rerun with
*    gmin a decade lower cannot move the figure, because the kit's PSP103 model has its own fixed
*    GMIN (1e-15 S, drain to source) and only its r3_cmc resistors read the simulator's gmin;
* 4. the same hold with abstol a decade higher (1e-15): abstol cannot go a decade lower, since the
*    kit's r3_cmc resistors carry their current as an unknown that Newton's test holds to abstol, and
*    the nulling resistors of the EAs and the buffer carry none, so at 1e-17 the steps stall (a hold
*    did not pass 3 ms in 7 minutes; doc/failures.md); a figure that does not move a decade up in
*    abstol is not set by it either (R5: the figure must not move by 10 % in either run).
* A null node XN (the same 5 pF from VIN, charged to 1.5 V through 10 kOhm while SMP is high, then an
* ideal open) runs in the same transients as the numerical floor. Drift of OUT over 10 ms to 1 s of
* hold, the drift of each rerun and the null drift: benches/drift.py.
* The kit's cap_cmim is a capacitor behind a 55 mOhm resistor: on a floating node its 18 S against the
* capacitor's C/h of about 1e-9 S leaves round-off that integrates to 0.4 to 0.5 mV in a second (a null
* node built of it drifted 0.36 mV, more than the figure; with the resistor at 10 Ohm, 2.6 uV;
* doc/failures.md). The bench sets that resistor to 10 Ohm on the two floating capacitors, the hold
* capacitor ($holdcap, named from the netlist by benches/bench.py, which runs this deck) and the null
* one, before each transient (a 50 ps time constant, beside the 50 ns of the 10 kOhm reference that
* charges it): a numerical aid, not a change of the circuit.
* No operating point is solved (every transient starts from uic), so the null node's near-open
* switch (roff 1e18) never meets a DC solve. The bench temperature is kept in a set variable before
* the trim moves it (F8: a let vector or a node of the same name is not a number for option), and the
* hold prints the temperature it ran at, read from its own transient.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
* null hold
xcn xn vin cap_cmim w=57.74u l=57.74u
ixn 0 xnref pwl(0 0 10u {1.5/10k})
rxn xnref 0 10k
snull xn xnref smp 0 swnull
.model swnull sw(vt=0.6 vh=0.01 ron=1k roff=1e18)
* the circuit temperature of each transient, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
.option gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7
.control
set filetype=binary
set hold_temp = $temp
echo "bench temperature: $hold_temp C"
* 1. production trim at 27 C
option temp=27
option gmin=1e-16 abstol=1e-14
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
* 3. the same hold, trtol 0.7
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
* 4. the same hold, abstol a decade higher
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
