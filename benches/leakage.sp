* AMALF leakage: net DC current into the held node, regulation enabled and disabled (ff, 3.6 V, 70 C)
* X is held at its hold value (VREF, 1.5 V) through the 0 V probe VPX; S3 joins Y to X in hold, so
* i(vpx) is the net current that every junction, channel and gate on X and Y puts into the node.
* Both modes in one deck, regulation loops closed, each at gmin = abstol = 1e-16 and a decade lower;
* benches/leakage.py forms the reduction with the numerical floor added (a lower bound; R5).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
* the held node, forced to its hold value through the probe
vhold xh 0 1.5
vpx xana.xcore.x xh 0
.option gmin=1e-16 abstol=1e-16 reltol=1e-6
.control
set filetype=binary
alterparam regdis=0
reset
op
write leak_en.raw v(xana.xcore.x) i(vpx)
alterparam regdis=1
reset
op
write leak_dis.raw v(xana.xcore.x) i(vpx)
option gmin=1e-17 abstol=1e-17
alterparam regdis=0
reset
op
write leak_en_lo.raw v(xana.xcore.x) i(vpx)
alterparam regdis=1
reset
op
write leak_dis_lo.raw v(xana.xcore.x) i(vpx)
.endc
.end
