* amalf_trimdac: output currents at every code, unit current, DNL and INL of the differential
* current, supply current.
* cells: amalf_trimdac
* IREF sinks I_DREF(T) = 120n*R(300.15)/R(T) (the bias law). IOP and ION are held at the EA's
* first-stage node voltages (TRP about 0.83 V, TRN about 0.72 V at tt). The code is swept as a DC
* voltage; B-sources turn it into the 3.3 V logic bits D4..D0 and their complements.
* Run with MISMATCH=1 SEED=n for the DNL of one mismatch draw.
vdd  vdd  0 {vdd}
vcode code 0 0
bref iref 0 i = 120n/(1 - 2300e-6*(temper-27) + 2.1e-6*(temper-27)*(temper-27))
* bit b of the code: floor(k/2^b) - 2*floor(k/2^(b+1))
bd0  d0  0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
bd1  d1  0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd2  d2  0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd3  d3  0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd4  d4  0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd0b d0b 0 v = {vdd} - v(d0)
bd1b d1b 0 v = {vdd} - v(d1)
bd2b d2b 0 v = {vdd} - v(d2)
bd3b d3b 0 v = {vdd} - v(d3)
bd4b d4b 0 v = {vdd} - v(d4)
vcal cal 0 0
vcalb calb 0 {vdd}
x1   vdd 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b iop ion cal calb amalf_trimdac
viop iop 0 0.83
vion ion 0 0.72
.control
dc vcode 0 31 1
let iop = i(viop)
let ion = i(vion)
let idif = iop - ion
let itot = iop + ion
let idd = -i(vdd)
let iu = mean(itot)/31
let lsb = (idif[31] - idif[0])/31
let steps = idif[1,31] - idif[0,30]
let dnl = steps/lsb - 1
let inl = (idif - idif[0])/lsb - vector(32)
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let iuna = iu*1e9
let iddua = mean(idd)*1e6
let i0 = iop[0]*1e9
let i31 = iop[31]*1e9
let ion31 = ion[31]*1e9
let tvar = (vecmax(itot)-vecmin(itot))/mean(itot)*100
let lsbna = lsb/2*1e9
let d15 = dnl[15]
echo "dac_dc.unit_na = $&iuna (mean of (IOP+ION)/31; half the differential LSB: $&lsbna nA)"
echo "dac_dc.iop_code0_na = $&i0  iop_code31_na = $&i31  ion_code31_na = $&ion31"
echo "dac_dc.total_spread_pct = $&tvar (IOP+ION over the codes)"
echo "dac_dc.dnl_max_lsb = $&dnlmax (step 15 to 16: $&d15)"
echo "dac_dc.inl_max_lsb = $&inlmax"
let b0 = (iop[1]-iop[0])/iu
let b1 = (iop[2]-iop[0])/iu/2
let b2 = (iop[4]-iop[0])/iu/4
let b3 = (iop[8]-iop[0])/iu/8
let b4 = (iop[16]-iop[0])/iu/16
echo "dac_dc.bits = $&b0 $&b1 $&b2 $&b3 $&b4 (bit current / (2^b * unit), D0..D4)"
let vsgr = v(vdd)[0] - v(iref)[0]
echo "dac_dc.iref_below_vdd_v = $&vsgr (IREF pin compliance)"
echo "dac_dc.idd_ua = $&iddua (reference branch + units)"
.endc
.end
