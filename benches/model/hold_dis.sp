* AMALF model: the hold with regulation disabled (REG_DIS), a short transient for the model's terminal voltages
* The controller's deck of the hold bench (benches/inc/ctrl.sp) with the codes that the hold bench's
* trim found ($code1, $code2, loaded through code_load, no trim), REG_DIS requested from the start,
* 1.22 ms of sample, then 12 ms of hold at the bench temperature ($hold_temp); set by model/bench.py.
* The model reads every terminal net of the held node's devices ($saved) at 10 ms of hold: a state
* solved from power-up, with no nodeset, so a slip in the phase logic shows in it. gmin and abstol at
* 1e-16 as in every hold bench. The hold capacitor's series resistor at 10 Ohm as in the hold bench (a
* numerical aid on a floating node).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
* the circuit temperature of each transient, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
.option gmin=1e-16 abstol=1e-16 reltol=1e-4 vntol=1e-7
.control
set filetype=binary
alterparam trim=0
alterparam load=1
alterparam code1=$code1
alterparam code2=$code2
alterparam t_az=1.220703125e-3
alterparam ncyc=8
alterparam regdis=1
reset
option temp=$hold_temp
alter @r.{$holdcap}.r1[resistance]=10
* every terminal current on X and Y ($terms) beside the node voltages
save all $terms
tran 1u 13.3m 0 100u uic
write hold_dis.raw v(smp) v(regd) v(tread) $saved $terms
.endc
.end
