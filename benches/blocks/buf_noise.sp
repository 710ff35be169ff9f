* amalf_buf input-referred noise, 1 Hz to 1 kHz, from .noise (an ESTIMATE: the kit's
* flicker parameters, no mismatch, bias noise from amalf_bias included).
* Unity follower: input-referred = output / |OUT/INP| (about 1 in this band).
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
vinp inp 0 dc 1.5 ac 1
xbuf vdd 0 inp out ibuf amalf_buf
cload out 0 2p
.control
* KLU breaks .noise in this ngspice: use the sparse solver
option sparse
noise v(out) vinp dec 20 1 1k
setplot noise1
let ind = inoise_spectrum
let n1 = ind[0]
let n10 = ind[20]
let n100 = ind[40]
let n1k = ind[60]
setplot noise2
let vin_uv = 1e6*inoise_total
let vout_uv = 1e6*onoise_total
echo "buf_noise.in_uv_rms = $&vin_uv   (1 Hz to 1 kHz, input-referred, estimate)"
echo "buf_noise.out_uv_rms = $&vout_uv"
setplot noise1
echo "buf_noise.density_v_per_rthz: 1 Hz $&n1  10 Hz $&n10  100 Hz $&n100  1 kHz $&n1k"
.endc
.end
