* AMALF zeroing: residual error |OUT - VREF| after zeroing an electrode offset vos (+-100 mV).
* Trim at the bench temperature (AZ high, the controller runs both SARs), a 1 ms sample of
* VIN = 1.5 V + vos, then hold: the buffer's output should sit at VREF; the residual is averaged over
* 1 to 2 ms of hold (charge injection, feed-through, buffer offset and finite gain; R2's forward
* voltage over the whole run is printed by benches/fwd.py).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
.param vos=0.1
.param vin={1.5+vos} t_az={252*tclk} ncyc=254
.option gmin=1e-15 reltol=1e-4
.control
set filetype=binary
tran 1u 9.8m 0 5u uic
meas tran vout avg v(out) from=8.69m to=9.69m
meas tran vref avg v(vref) from=8.69m to=9.69m
let residual_mv = abs(vout - vref)*1e3
echo "residual_mv = $&residual_mv"
write zeroing.raw v(smp) v(out) v(xana.xcore.x) v(xana.xcore.a) v(xana.xcore.en1) v(xana.xcore.w1) v(xana.y) v(xana.xcore.b) v(xana.xcore.en2) v(xana.xcore.w2)
.endc
.end
