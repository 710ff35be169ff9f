* AMALF leakage: net DC current into the held node, regulation enabled and disabled (ff, 3.6 V, 70 C)
* X is held at its hold value (VREF, 1.5 V) through the 0 V probe VPX; S3 joins Y to X in hold, so
* i(vpx) is the net current that every junction, channel and gate on X and Y puts into the node.
* Both modes in one deck, regulation loops closed, each at gmin = abstol = 1e-16 and a decade lower,
* and the enabled mode once more with the other linear solver; benches/leakage.py forms the
* reduction with the numerical floor added (a lower bound; R5).
.include cells/amalf_core.spice
.include benches/inc/core_dc.sp
* EA outputs joined to the sampler's side (the loop-break pins)
vj1 eo1r eo1 0
vj2 eo2r eo2 0
* the held node, forced to its hold value through the probe
vhold xh 0 1.5
vpx xcore.x xh 0
.option gmin=1e-16 abstol=1e-16 reltol=1e-6 klu
.control
set filetype=binary
* regulation enabled and disabled at gmin = abstol = 1e-16, then a decade lower (KLU)
alterparam regdis=0
reset
op
write leak_en.raw v(xcore.x) i(vpx)
alterparam regdis=1
reset
op
write leak_dis.raw v(xcore.x) i(vpx)
alterparam regdis=0
reset
option gmin=1e-17 abstol=1e-17
op
write leak_en_lo.raw v(xcore.x) i(vpx)
alterparam regdis=1
reset
option gmin=1e-17 abstol=1e-17
op
write leak_dis_lo.raw v(xcore.x) i(vpx)
* the enabled reading again with the other solver (Sparse, full pivoting): the solver's own
* round-off on the held node (the MIM model's 55 mOhm branch) is part of the floor
alterparam regdis=0
reset
option sparse pivrel=1
op
write leak_en_alt.raw v(xcore.x) i(vpx)
.endc
.end
