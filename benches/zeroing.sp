* AMALF zeroing: residual error |OUT - VREF| after zeroing an electrode offset vos (+-100 mV).
* Two transients, each a power-up from 0 V (uic) with VIN = 1.5 V + vos:
* 1. trim at the bench temperature (AZ high, the controller runs both SARs); the found codes are read
*    off its code pins. Its abstol is 1e-14, as in the hold bench's trim: with the trim, the sample
*    and the hold in one transient at 1e-16, the run stopped with 'timestep too small' after some ten
*    minutes (at 3.3 ms on the buffer's Tian probe, or at the sample-to-hold edge);
* 2. the found codes go in through the controller's code_load, a 1 ms sample (SMP falls at 1.22 ms),
*    then hold at gmin = abstol = 1e-16, as in every hold bench. The buffer's output should sit at
*    VREF; the residual is averaged over 1 to 2 ms of hold (charge injection, feed-through, buffer
*    offset and finite gain).
* R2's forward voltage over both runs is printed by benches/fwd.py.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
.param vos=0.1
.param vin={1.5+vos}
.option gmin=1e-16 abstol=1e-16 reltol=1e-4
.control
set filetype=binary

* 1. trim
option abstol=1e-14
tran 1u 6.9m 0 5u uic
let n = length(time) - 1
let c1 = (v(d1_0)[n] gt 0.6) + 2*(v(d1_1)[n] gt 0.6) + 4*(v(d1_2)[n] gt 0.6) + 8*(v(d1_3)[n] gt 0.6) + 16*(v(d1_4)[n] gt 0.6)
let c2 = (v(d2_0)[n] gt 0.6) + 2*(v(d2_1)[n] gt 0.6) + 4*(v(d2_2)[n] gt 0.6) + 8*(v(d2_3)[n] gt 0.6) + 16*(v(d2_4)[n] gt 0.6)
let done = v(trim_done)[n] gt 0.6
set code1 = "$&c1"
set code2 = "$&c2"
echo "trim_code1 = $code1"
echo "trim_code2 = $code2"
echo "trim_done = $&done"
write trim.raw v(smp) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)

* 2. codes loaded, sample, hold
alterparam trim=0
alterparam load=1
alterparam code1=$code1
alterparam code2=$code2
alterparam t_az=1.220703125e-3
alterparam ncyc=8
reset
option abstol=1e-16
tran 1u 3.32m 0 5u uic
meas tran vout avg v(out) from=2.2207m to=3.2207m
meas tran vref avg v(vref) from=2.2207m to=3.2207m
let residual_mv = abs(vout - vref)*1e3
echo "residual_mv = $&residual_mv"
write zeroing.raw v(smp) v(out) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
.endc
.end
