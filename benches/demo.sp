* AMALF demo: the whole circuit at the typical corner (3.3 V, 27 C). The controller trims both EAs,
* the electrode sits 100 mV above VREF (VIN = 1.6 V) through a 1 ms sample, then AMALF holds for 50 ms
* with the clock stopped (the hold bench runs the whole second). Prints the residual |OUT - VREF| at
* 1 ms of hold; benches/demo plots OUT and prints the drift from 10 ms to 50 ms of hold
* (benches/drift.py). The demo runs at ngspice's usual tolerances (gmin 1e-15), so its drift is a
* demonstration, not the specification's figure: that is the hold bench's, at gmin = abstol = 1e-16.
* As in the hold bench, the kit MIM model's 55 mOhm series resistor of the hold capacitor is set to
* 10 Ohm, or its round-off on the floating node would be a drift of its own (doc/failures.md).
* cells: amalf_sampler amalf_ea amalf_trimdac amalf_phase amalf_buf amalf_bias amalf_lsup amalf_lsdn
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ctrl.sp
.model ctrl_so d_cosim simulation="$ROOT/build/logic/amalf_ctrl_cosim.so"
.param vin=1.6 t_az={252*tclk} ncyc=254
.option gmin=1e-15 reltol=1e-4 method=gear
.control
set filetype=binary
alter @r.xana.xcore.xsmp.xc.r1[resistance]=10
tran 1u 0.0582 0 1m uic
meas tran vout find v(out) at=8.69m
meas tran vref find v(vref) at=8.69m
let residual_mv = abs(vout - vref)*1e3
echo "residual_mv = $&residual_mv"
write demo.raw v(smp) v(out) v(vref) v(vin) v(xana.xcore.x)
.endc
.end
