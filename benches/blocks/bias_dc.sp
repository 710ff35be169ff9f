* amalf_bias DC figures: output currents, temperature law, supply current, VREF current
* cells: amalf_bias
* Each output is loaded as its consumer loads it: a diode-connected hv PMOS from VDD,
* through a 0 V probe. IB_EA2's load is a copy of one device of the EA's input pair
* (80u/2u, 8 fingers, as xm1 in cells/amalf_ea.spice; weak inversion at I_B, n-well on
* its source): its gm is the EA's gm1, so
* step = I_DREF/gm (normalised to 27 C) is the trim step's own temperature law, and
* n_pair = I_B/(gm*VT) is its slope factor.
.option gmin=1e-16 abstol=1e-16
vdd vdd 0 {vdd}
vrs vrs 0 1.5
rvref vrs vref 10k
xbias vdd 0 vref ib1 ib2 ibb id1 id2 amalf_bias
vpb1 pb1 ib1 0
vpb2 pb2 ib2 0
vpbb pbb ibb 0
vpd1 pd1 id1 0
vpd2 pd2 id2 0
xlb1 pb1 pb1 vdd vdd sg13_hv_pmos w=2u l=4u
xlb2 pb2 pb2 vdd vdd sg13_hv_pmos w=80u l=2u ng=8
xlbb pbb pbb vdd vdd sg13_hv_pmos w=4u l=4u
xld1 pd1 pd1 vdd vdd sg13_hv_pmos w=1u l=20u
xld2 pd2 pd2 vdd vdd sg13_hv_pmos w=1u l=20u
.control
op
set vnom = "$&v(vdd)"
let ib    = i(vpb1)
let ibea2 = i(vpb2)
let ibbuf = i(vpbb)
let idr   = i(vpd1)
let idr2  = i(vpd2)
let iout  = ib + ibea2 + ibbuf + idr + idr2
let idd   = -i(vdd)
let iown  = idd - iout
let iref  = i(vrs)
echo "bias_dc.ib_ea1_a   = $&ib"
echo "bias_dc.ib_ea2_a   = $&ibea2"
echo "bias_dc.ib_buf_a   = $&ibbuf"
echo "bias_dc.idac1_a    = $&idr"
echo "bias_dc.idac2_a    = $&idr2"
echo "bias_dc.idd_all_a  = $&idd   (block plus the five output branches)"
echo "bias_dc.idd_own_a  = $&iown   (core, start-up bleed, converter)"
echo "bias_dc.i_vref_a   = $&iref"
let icore = @n.xbias.xm3n.nsg13_hv_nmos[ids] + @n.xbias.xm4n.nsg13_hv_nmos[ids]
let istart = @n.xbias.xsu3.nsg13_hv_nmos[ids] + @n.xbias.xsu1.nsg13_hv_nmos[ids]
let iconv = @n.xbias.xct.nsg13_hv_nmos[ids] + @n.xbias.xcnd.nsg13_hv_nmos[ids] + @n.xbias.xcpa.nsg13_hv_pmos[ids] + @n.xbias.xcpb.nsg13_hv_pmos[ids]
echo "bias_dc.split_a: core $&icore start-up $&istart converter $&iconv"
echo "bias_dc.pins_v: IB_EA1 $&v(ib1) IB_BUF $&v(ibb) IDAC1 $&v(id1) A $&v(xbias.a) SU $&v(xbias.su)"
* supply sensitivity at this corner's temperature
foreach vv 3.0 3.3 3.6
  alter vdd dc = $vv
  op
  let ibv  = i(vpb1)
  let ibbv = i(vpbb)
  let idv  = i(vpd1)
  echo "bias_dc.vdd $vv: ib = $&ibv ib_buf = $&ibbv idref = $&idv"
end
alter vdd dc = $vnom
* temperature law at this corner's process and supply
foreach t 0 27 70
  option temp=$t
  op
  let ibt  = i(vpb1)
  let idt  = i(vpd1)
  let ib2t = i(vpb2)
  let gmt  = @n.xlb2.nsg13_hv_pmos[gm]
  let rt   = idt*($t+273.15)/ibt
  let st   = idt/gmt
  set r$t  = "$&rt"
  set s$t  = "$&st"
  let nt   = ib2t/(gmt*8.617333e-5*($t+273.15))
  echo "bias_dc.T $t C: ib = $&ibt idref = $&idt n_pair = $&nt"
end
let rn0  = $r0/$r27
let rn70 = $r70/$r27
let sn0  = $s0/$s27
let sn70 = $s70/$s27
echo "bias_dc.r_norm  (I_DREF*T/I_B, 27 C = 1): 0 C $&rn0   70 C $&rn70"
echo "bias_dc.step_norm (I_DREF/gm_pair, 27 C = 1): 0 C $&sn0   70 C $&sn70"
.endc
.end
