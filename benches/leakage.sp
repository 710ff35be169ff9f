* AMALF leakage: net DC current into the held node, regulation enabled and disabled (ff, 3.6 V, 70 C)
* X is held at its hold value (VREF, 1.5 V) through the 0 V probe VPX; S3 joins Y to X in hold. The
* figure is the sum of the PSP model's own currents into every terminal on X and Y (benches/leakage.py),
* which resolve far below 1 fA; i(vpx), the probe's KCL reading, is printed beside it.
* Both modes, regulation loops closed, each at gmin = abstol = 1e-16 and a decade lower (R5: each
* figure may move at most 10 %; the move is the numerical floor added to the enabled magnitude).
.include cells/amalf_core.spice
.include benches/inc/core_dc.sp
* EA outputs joined to the sampler's side (the loop-break pins)
vj1 eo1r eo1 0
vj2 eo2r eo2 0
* the held node, forced to its hold value through the probe
vhold xh 0 1.5
vpx xcore.x xh 0
.option gmin=1e-16 abstol=1e-16 reltol=1e-6 klu itl1=500 gminfactor=3
.control
set filetype=binary
* every terminal on X or Y: S1, S3 (both halves), S4, the trim selectors, the EA and buffer inputs
set terms = ( v(xcore.x) v(y) i(vpx) @n.xcore.xsmp.xs1.nsg13_hv_pmos[ise]
+ @n.xcore.xsmp.xs3n.nsg13_hv_nmos[ide] @n.xcore.xsmp.xs3n.nsg13_hv_nmos[ise]
+ @n.xcore.xsmp.xs3p.nsg13_hv_pmos[ide] @n.xcore.xsmp.xs3p.nsg13_hv_pmos[ise]
+ @n.xcore.xsmp.xs4.nsg13_hv_pmos[ise]
+ @n.xcore.xsmp.xt1.nsg13_hv_pmos[ise] @n.xcore.xsmp.xt2.nsg13_hv_pmos[ise]
+ @n.xcore.xea1.xm1.nsg13_hv_pmos[ige] @n.xcore.xea2.xm1.nsg13_hv_pmos[ige]
+ @n.xbuf.xm1.nsg13_hv_pmos[ige] )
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
