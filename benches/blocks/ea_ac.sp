* amalf_ea: follower loop gain, A0, GBW, phase margin at 50 fF and 500 fF on OUT; supply current.
* cells: amalf_bias amalf_ea
* Normal mode (CAL low). INP at 1.5 V; OUT returns to INN through a 30 kOhm switch. The loop is broken
* at the INN gate: DC through 1 TH, AC injected through 1 F, the INN gate load (0.18 pF, measured as the AC current into INN) kept as a
* replica on the feedback side. T = -V(fb)/V(inn).
* I_B comes from amalf_bias (IB_EA1 to EA 1, IB_EA2 to EA 2), which runs on its own supply with VREF
* at 1.5 V through 10 kOhm. IDAC1 feeds a copy of the DAC's 42-unit reference diode through a probe,
* and TRP and TRN each get the DAC's mid-code current 15.5*I_DREF/42 mirrored from that probe on a
* separate supply, so that VDD's current is the EA's own (with its IB branch).
.option nodedamping
.include $ROOT/benches/inc/bias_op.sp
vdd  vdd  0 {vdd}
vdac vdac 0 {vdd}
vddb vddb 0 {vdd}
vinp inp  0 1.5
vcal cal  0 0
vcalb calb 0 {vdd}

* bias and its other loads
vrs  vrs  0 1.5
rvref vrs vref 10k
xbias vddb 0 vref ib1 ib2 ibuf id1 id2 amalf_bias
xlbb ibuf ibuf vddb vddb sg13_hv_pmos w=4u l=4u
vpd1 pd1 id1 0
xld1 pd1 pd1 vddb vddb sg13_hv_pmos w=2u l=10u m=42
xld2 id2 id2 vddb vddb sg13_hv_pmos w=2u l=10u m=42
* EA 1: 50 fF
x1   vdd 0 inp inn1 out1 ib1 trp1 trn1 cal calb amalf_ea
ftp1 vdac trp1 vpd1 {15.5/42}
ftn1 vdac trn1 vpd1 {15.5/42}
cl1  out1 0 50f
rsw1 out1 fb1 30k
cg1  fb1 0 180f
lb1  fb1 inn1 1T
cb1  inn1 ac1 1
vac1 ac1 0 dc 0 ac 1
* EA 2: 500 fF
x2   vdd2 0 inp inn2 out2 ib2 trp2 trn2 cal calb amalf_ea
vdd2 vdd2 0 {vdd}
ftp2 vdac trp2 vpd1 {15.5/42}
ftn2 vdac trn2 vpd1 {15.5/42}
cl2  out2 0 500f
rsw2 out2 fb2 30k
cg2  fb2 0 180f
lb2  fb2 inn2 1T
cb2  inn2 ac2 1
vac2 ac2 0 dc 0 ac 1
.control
op
let idd = -i(vdd)*1e6
let ib = abs(@n.x1.xmb.nsg13_hv_pmos[ids])*1e6
let ib2 = abs(@n.x2.xmb.nsg13_hv_pmos[ids])*1e6
let idref = i(vpd1)*1e9
let vsgb = v(vdd) - v(ib1)
let gm1 = @n.x1.xm1.nsg13_hv_pmos[gm]
let id1 = abs(@n.x1.xm1.nsg13_hv_pmos[ids])
let gmid1 = gm1/id1
let gm2 = @n.x1.xm6.nsg13_hv_nmos[gm]
let err = (v(out1)-v(inp))*1e3
let vtrn = v(trn1)
let vtrp = v(trp1)
let vtail = v(x1.tail)
echo "ea_ac.ib_ua = $&ib (EA 1) $&ib2 (EA 2)  I_DREF = $&idref nA  IB diode VSG = $&vsgb V"
echo "ea_ac.idd_ua = $&idd"
echo "ea_ac.gm1_us = $&gm1 gm/id $&gmid1  gm2 = $&gm2"
echo "ea_ac.op: trp $&vtrp trn $&vtrn tail $&vtail  follower error (mV) $&err"
ac dec 20 0.01 1g
let t1 = -v(fb1)/v(inn1)
let t2 = -v(fb2)/v(inn2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
meas ac a0_db find t1db at=0.1
meas ac gbw1 when t1db=0
meas ac ph1 find t1ph at=gbw1
meas ac gbw2 when t2db=0
meas ac ph2 find t2ph at=gbw2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
* gain margin: |T| where the phase reaches -180
meas ac f180_1 when t1ph=-180
meas ac gm_1 find t1db at=f180_1
meas ac f180_2 when t2ph=-180
meas ac gm_2 find t2db at=f180_2
let gmarg1 = -gm_1
let gmarg2 = -gm_2
echo "ea_ac.a0_db = $&a0_db"
echo "ea_ac.gbw_50f_hz = $&gbw1"
echo "ea_ac.pm_50f_deg = $&pm1"
echo "ea_ac.gbw_500f_hz = $&gbw2"
echo "ea_ac.pm_500f_deg = $&pm2"
echo "ea_ac.gain_margin_db = $&gmarg1 (50 fF) $&gmarg2 (500 fF)"
.endc
.end
