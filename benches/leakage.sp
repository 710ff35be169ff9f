* AMALF leakage: net DC current into the held node, regulation enabled and disabled (ff, 3.6 V, 70 C)
* The whole top level (amalf_ana with its phase block and level shifters, benches/inc/ana_op.sp) in
* hold. X is held at its hold value (VREF, 1.5 V) through the 0 V probe VPX; S3 joins Y to X. The
* figure is the sum of the PSP model's own currents into every terminal on X and Y (benches/leakage.py),
* which resolve far below 1 fA; i(vpx), the probe's KCL reading, is printed beside it.
* Both modes, regulation loops closed, each at gmin = abstol = 1e-16 and reltol 1e-6, with reltol a
* decade tighter, and with abstol a decade higher (R5: each figure may move at most 10 %; the larger
* move is the numerical floor added to the enabled magnitude). gmin is not varied, because the kit's
* PSP103 model has its own fixed GMIN (1e-15 S, drain to source) and only its r3_cmc resistors read
* the simulator's. abstol a decade lower is not run: on the extracted core the operating point does
* not solve at 1e-17 in either mode (the hold bench meets the same limit; signoff/pending).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_op.sp
* hold (SMP low), codes at mid-scale
.param smp=0
* the held node, forced to its hold value through the probe
vhold xh 0 1.5
vpx xana.xcore.x xh 0
.option gmin=1e-16 abstol=1e-16 reltol=1e-6 klu itl1=500 gminfactor=3
.control
set filetype=binary
* every terminal on X or Y ($terms, set by benches/bench.py from the netlist), beside X, Y and the probe
set saved = ( v(xana.xcore.x) v(xana.y) i(vpx) $terms )
alterparam regdis=0
reset
op
write leak_en.raw $saved
alterparam regdis=1
reset
op
write leak_dis.raw $saved
alterparam regdis=0
reset
option gmin=1e-16 abstol=1e-16 reltol=1e-7
op
write leak_en_reltol_lo.raw $saved
alterparam regdis=1
reset
option gmin=1e-16 abstol=1e-16 reltol=1e-7
op
write leak_dis_reltol_lo.raw $saved
alterparam regdis=0
reset
option gmin=1e-16 abstol=1e-15 reltol=1e-6
op
write leak_en_abstol_hi.raw $saved
alterparam regdis=1
reset
option gmin=1e-16 abstol=1e-15 reltol=1e-6
op
write leak_dis_abstol_hi.raw $saved
.endc
.end
