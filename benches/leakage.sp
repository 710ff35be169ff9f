* AMALF leakage: net DC current into the held node, regulation enabled and disabled (ff, 3.6 V, 70 C)
* The whole top level (amalf_ana with its phase block and level shifters, benches/inc/ana_op.sp) in
* hold. X is held at its hold value (VREF, 1.5 V) through the 0 V probe VPX; S3 joins Y to X. The
* figure is the sum of the PSP model's own currents into every terminal on X and Y (benches/leakage.py),
* which resolve far below 1 fA; i(vpx), the probe's KCL reading, is printed beside it.
* Both modes, regulation loops closed, each at gmin = abstol = 1e-16 and a decade lower (R5: each
* figure may move at most 10 %; the move is the numerical floor added to the enabled magnitude).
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
* every terminal on X or Y: S1, S3 (both halves), S4, the trim selectors, the EA and buffer inputs
set terms = ( v(xana.xcore.x) v(xana.y) i(vpx) @n.xana.xcore.xsmp.xs1.nsg13_hv_pmos[ise]
+ @n.xana.xcore.xsmp.xs3n.nsg13_hv_nmos[ide] @n.xana.xcore.xsmp.xs3n.nsg13_hv_nmos[ise]
+ @n.xana.xcore.xsmp.xs3p.nsg13_hv_pmos[ide] @n.xana.xcore.xsmp.xs3p.nsg13_hv_pmos[ise]
+ @n.xana.xcore.xsmp.xs4.nsg13_hv_pmos[ise]
+ @n.xana.xcore.xsmp.xt1.nsg13_hv_pmos[ise] @n.xana.xcore.xsmp.xt2.nsg13_hv_pmos[ise]
+ @n.xana.xcore.xea1.xm1.nsg13_hv_pmos[ige] @n.xana.xcore.xea2.xm1.nsg13_hv_pmos[ige]
+ @n.xana.xbuf.xm1.nsg13_hv_pmos[ige] )
alterparam regdis=0
reset
op
write leak_en.raw $terms
alterparam regdis=1
reset
op
write leak_dis.raw $terms
alterparam regdis=0
reset
option gmin=1e-17 abstol=1e-17
op
write leak_en_lo.raw $terms
alterparam regdis=1
reset
option gmin=1e-17 abstol=1e-17
op
write leak_dis_lo.raw $terms
.endc
.end
