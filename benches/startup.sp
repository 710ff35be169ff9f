* AMALF start-up: VDD ramps from 0 to 3.0 V in 10 us at every corner (the specification fixes the
* ramp's level: {3.0 + 0}, not the corner's vdd), VREF and the logic inputs with it; the circuit
* samples VREF throughout. The bias current is the current that amalf_bias sinks from EA1's IB pin
* (its two output units xob1a, xob1b); its error at 100 us against its final value (at 1 ms) is
*   error_pct = 100 * |I(100 us) / I(1 ms) - 1|,
* a magnitude, so a current that is short counts as one that overshoots.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
.param smp=1 smp2=1 vsup={3.0 + 0}
.option gmin=1e-15
.control
save @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] @n.xana.xbias.xob1b.nsg13_hv_nmos[ids] v(vdd)
tran 0.5u 1m 0 2u uic
let ib = @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] + @n.xana.xbias.xob1b.nsg13_hv_nmos[ids]
meas tran i100 find ib at=100u
meas tran ifinal find ib at=1m
meas tran vddfinal find v(vdd) at=1m
let error_pct = 100*abs(i100/ifinal - 1)
let ib_final_na = ifinal*1e9
echo "error_pct = $&error_pct"
echo "ib_final_na = $&ib_final_na"
.endc
.end
