* AMALF hold with regulation disabled (the conventional circuit): 1 s at the bench temperature.
* REG_DIS high throughout: wells on VDD, far terminals on VREF through S2 and S5 (amalf_sampler). No
* trim (the amplifiers' offsets bear on nothing with regulation off): mid-scale codes go in through
* code_load, SMP falls at 1.22 ms, then 1.02 s of hold at gmin = abstol = 1e-16. The datasheet's
* drift-against-time curve with regulation off (make datasheet); no row judges it.
* The hold capacitor's 55 mOhm series resistor goes to 10 Ohm, as in the hold bench ($holdcap, named
* from the netlist by benches/bench.py, which runs this deck).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
.option gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7
.control
set filetype=binary
alterparam trim=0
alterparam load=1
alterparam regdis=1
alterparam t_az=1.220703125e-3
alterparam ncyc=8
reset
alter @r.{$holdcap}.r1[resistance]=10
tran 1u 1.0222 0 5m uic
let n = length(time) - 1
let np = n + 1
echo "hold_points = $&np"
write hold_dis.raw v(smp) v(out) v(xana.xcore.x) v(xana.y)
.endc
.end
