* AMALF residual over mismatch: |OUT - VREF| after zeroing, one mismatch draw a run (design review F3)
* The buffer's own offset is outside the zeroing, so this is the figure that mismatch moves most. A
* short transient without the controller: power-up in the sample phase (VDDD in 2 us, VDD in 10 us,
* codes at mid-scale), the electrode at VREF + 100 mV through its network, SMP falls at 0.5 ms,
* and the residual is OUT - VREF averaged over 0.6 to 0.8 ms of the run. Steps of at most 5 us. The
* transient starts from its operating point at t = 0 (supplies at 0 V, the logic pins at their
* levels). From there as from uic, one draw in 40 stops with 'timestep too small' on VDDD at 1.2 to
* 1.3 us of the power-up (signoff/pending, residual_mc_powerup; doc/failures.md).
* gmin and abstol are 1e-16, as in every hold bench.
* X is set by S1 and S2 in the sample phase, so the untrimmed EA offsets enter only through the
* wells' and far terminals' levels.
* cells: amalf_core (drawn, extracted) amalf_phase amalf_buf amalf_bias amalf_lsup amalf_lsdn
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
.param smp=1 smp2=0 tsmp=0.5m vin=1.6
.option gmin=1e-16 abstol=1e-16
.control
save v(out) v(vref)
tran 0.1u 0.8m 0 5u
meas tran vout avg v(out) from=0.6m to=0.8m
meas tran vref avg v(vref) from=0.6m to=0.8m
let out_minus_vref_mv = (vout - vref)*1e3
let residual_mv = abs(out_minus_vref_mv)
echo "out_minus_vref_mv = $&out_minus_vref_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
