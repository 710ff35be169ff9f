* amalf_ea in trim mode (CAL high): comparator trip point, output swing, decision time.
* cells: amalf_bias amalf_ea
* INN at 1.5 V, INP = 1.5 V + vofs + vstp. OUT drives only the read-back inverter's gate (20 fF).
* 1. DC sweep: the trip point vtrip, the differential input at which OUT crosses the read-back
*    threshold (an hv inverter on the 1.2 V supply: run at 0.6 V and at VDD/4); swing at +/-8 mV.
* 2. Transient with vofs = vtrip: OUT is first driven to a rail by -8 mV (+8 mV), as after an MSB
*    decision, then the input steps to +0.1 mV (-0.1 mV) beyond the trip point; the decision time is
*    the time from the step to OUT crossing the threshold. One SAR bit lasts 0.5 ms: budget 50 us.
* I_B from amalf_bias (IB_EA1), and the DAC's mid-code currents into TRP/TRN mirrored from its IDAC1
* (see ea_ac.sp).
.option nodedamping
.include $ROOT/benches/inc/bias_op.sp
vdd  vdd  0 {vdd}
vdac vdac 0 {vdd}
vddb vddb 0 {vdd}
vrs  vrs  0 1.5
rvref vrs vref 10k
xbias vddb 0 vref ib ib2 ibuf id1 id2 amalf_bias
xlb2 ib2 ib2 vddb vddb sg13_hv_pmos w=2u l=4u
xlbb ibuf ibuf vddb vddb sg13_hv_pmos w=4u l=4u
vpd1 pd1 id1 0
xld1 pd1 pd1 vddb vddb sg13_hv_pmos w=2u l=10u m=42
xld2 id2 id2 vddb vddb sg13_hv_pmos w=2u l=10u m=42
vcal cal  0 {vdd}
vcalb calb 0 0
vinn inn  0 1.5
vofs ofs  0 dc 0
vstp stp  0 dc -8m pwl(0 -8m 40u -8m 40.01u 0.1m 140u 0.1m 140.01u 8m 180u 8m 180.01u -0.1m 280u -0.1m)
binp inp  0 v = 1.5 + v(ofs) + v(stp)
x1   vdd 0 inp inn out ib trp trn cal calb amalf_ea
ftp  vdac trp vpd1 {15.5/42}
ftn  vdac trn vpd1 {15.5/42}
cl   out 0 20f
.option reltol=1e-4
.control
op
let idd = -i(vdd)*1e6
let ib_ua = abs(@n.x1.xmb.nsg13_hv_pmos[ids])*1e6
echo "ea_cmp.idd_trim_ua = $&idd (I_B $&ib_ua uA)"
let vq = v(vdd)/4
set vq4 = "$&vq"
foreach thr 0.6 $vq4
  alter vofs dc = 0
  dc vstp -0.5m 0.5m 0.1u
  meas dc vtrip when v(out)=$thr
  let vtrip_uv = vtrip*1e6
  echo "ea_cmp.trip_uv = $&vtrip_uv (threshold $thr V)"
  alter vofs dc = vtrip
  tran 0.05u 280u 0 0.1u
  meas tran tcr when v(out)=$thr rise=1 from=40u
  meas tran tcf when v(out)=$thr fall=1 from=180u
  let trise_us = (tcr - 40.01u)*1e6
  let tfall_us = (tcf - 180.01u)*1e6
  meas tran vend_hi find v(out) at=139u
  meas tran vend_lo find v(out) at=279u
  echo "ea_cmp.t_up_us = $&trise_us (threshold $thr V; from the low rail, +0.1 mV; OUT at 139 us $&vend_hi V)"
  echo "ea_cmp.t_down_us = $&tfall_us (threshold $thr V; from the high rail, -0.1 mV; OUT at 279 us $&vend_lo V)"
end
dc vstp -8m 8m 8m
let vlo = v(out)[0]
let vhi = v(out)[2]
let vdrop = v(vdd)[2] - vhi
echo "ea_cmp.out_low_v = $&vlo (at trip - 8 mV)"
echo "ea_cmp.out_high_below_vdd_v = $&vdrop (at trip + 8 mV)"
.endc
.end
