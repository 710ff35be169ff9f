* amalf_buf loop gain by Tian's double injection, loop closed (not broken)
* The block's internal feedback runs through vtian (0 V, + at OUT, - at the inverting
* gate): run u injects 1 V there, run v injects 1 A into OUT; with Vx = V(OUT) and
* Ix = I(vtian), T = -1/(1 - 1/(2*(Ix_u*Vx_v - Vx_u*Ix_v) + Vx_u + Ix_v)) (return ratio,
* positive for negative feedback). Load: the 2 pF ADC sampling capacitor.
* IB from amalf_bias (its other outputs sink from VDD through diode loads).
* cells: amalf_bias amalf_buf
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrs vrs 0 1.5
rvref vrs vref 10k
xbias vddb 0 vref ib_ea1 ib_ea2 ibuf id1 id2 amalf_bias
xl1 ib_ea1 ib_ea1 vddb vddb sg13_hv_pmos w=2u l=4u
xl2 ib_ea2 ib_ea2 vddb vddb sg13_hv_pmos w=2u l=4u
xl3 id1 id1 vddb vddb sg13_hv_pmos w=1u l=20u
xl4 id2 id2 vddb vddb sg13_hv_pmos w=1u l=20u
vinp inp 0 dc 1.5
xbuf vdd 0 inp out ibuf amalf_buf
cload out 0 2p
iinj 0 out dc 0 ac 0
.control
op
echo "buf_ac.op: out $&v(out) o1 $&v(xbuf.o1) d2 $&v(xbuf.d2) tail $&v(xbuf.tl)"
echo "buf_ac.gm: gm1 $&@n.xbuf.xm1.nsg13_hv_nmos[gm] gm6 $&@n.xbuf.xm6.nsg13_hv_pmos[gm] ib $&@n.xbias.xobba.nsg13_hv_nmos[ids]"

* nulling zero 1/(2 pi Cc (Rz - 1/gm6)) and the output pole gm6/(2 pi CL), from this operating point
let gm6 = @n.xbuf.xm6.nsg13_hv_pmos[gm]
let cc = @c.xbuf.xcc.c1[capacitance]
let rz = @n.xbuf.xrz.nr1[r_ac]
let fz = 1/(2*pi*cc*(rz - 1/gm6))
let fout = gm6/(2*pi*2p)
let ginv = 1/gm6
echo "buf_ac.comp: cc $&cc rz $&rz 1/gm6 $&ginv zero_hz $&fz out_pole_hz $&fout"
echo "buf_ac.inp_cap: xm1 cgb $&@n.xbuf.xm1.nsg13_hv_nmos[cgb] cgs $&@n.xbuf.xm1.nsg13_hv_nmos[cgs]"
alter @v.xbuf.vtian[acmag] = 1
alter iinj acmag = 0
ac dec 20 0.1 100meg
let vxu = v(out)
let ixu = i(v.xbuf.vtian)
alter @v.xbuf.vtian[acmag] = 0
alter iinj acmag = 1
ac dec 20 0.1 100meg
let vxv = v(out)
let ixv = i(v.xbuf.vtian)
let t = -1/(1 - 1/(2*(ac1.ixu*vxv - ac1.vxu*ixv) + ac1.vxu + ixv))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0
meas ac phu find tph when tdb=0
meas ac a0 find tdb at=1
meas ac f180 when tph=-180
meas ac gm_db find tdb when tph=-180
let pm = 180 + phu
let gmarg = -gm_db
echo "buf_ac.pm_deg = $&pm"
echo "buf_ac.ugf_hz = $&ugf"
echo "buf_ac.a0_db = $&a0   (|T| at 1 Hz)"
echo "buf_ac.gain_margin_db = $&gmarg   (at $&f180 Hz)"
.endc
.end
