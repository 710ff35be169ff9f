* amalf_ea: input offset of the unity follower (pre-trim: both first-stage nodes get the DAC's
* mid-code current 15.5*I_DREF/42, so no trim acts). Run with MISMATCH=1 SEED=n for Monte Carlo:
*   for s in $(seq 1 20); do MISMATCH=1 SEED=$s benches/blocks/run benches/blocks/ea_ofs.sp tt; done
* cells: amalf_ea
vdd  vdd  0 {vdd}
vdac vdac 0 {vdd}
vinp inp  0 1.5
vcal cal  0 0
vcalb calb 0 {vdd}
x1   vdd 0 inp inn out ib trp trn cal calb amalf_ea
bib  ib 0 i = 0.5u*(temper+273.15)/300.15/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
btp  vdac trp i = 15.5*120n/42/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
btn  vdac trn i = 15.5*120n/42/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
rsw  out inn 30k
cl   out 0 500f
.control
op
let vos = (v(out) - v(inp))*1e3
let dvt1 = @n.x1.xm1.nsg13_hv_pmos[vth]
let dvt2 = @n.x1.xm2.nsg13_hv_pmos[vth]
let dvt3 = @n.x1.xm3.nsg13_hv_nmos[vth]
let dvt4 = @n.x1.xm4.nsg13_hv_nmos[vth]
let d12 = (dvt1-dvt2)*1e3
let d34 = (dvt3-dvt4)*1e3
echo "ea_ofs.vos_mv = $&vos"
echo "ea_ofs.dvth_pair_mv = $&d12"
echo "ea_ofs.dvth_load_mv = $&d34"
.endc
.end
