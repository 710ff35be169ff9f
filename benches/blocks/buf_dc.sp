* amalf_buf DC: systematic offset plus finite-gain error OUT - INP from INP = 1.3 to 1.7 V (the
* stored range of 1.4 to 1.6 V with the ECG's few mV on top, and margin), supply current with its IB
* branch, DC current into INP. Run with MISMATCH=1 SEED=n for the offset of one draw.
* IB from amalf_bias on its own supply; the buffer's supply current is I(vdd) alone.
* cells: amalf_bias amalf_buf
.option gmin=1e-16 abstol=1e-16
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
.control
foreach vin 1.3 1.35 1.39 1.4 1.45 1.5 1.55 1.6 1.61 1.65 1.7
  alter vinp dc = $vin
  op
  let err = v(out) - v(inp)
  let errmv = 1000*err
  let idd = -i(vdd)
  let iin = -i(vinp)
  echo "buf_dc.inp $vin V: out-inp = $&errmv mV  idd = $&idd A  i(INP) = $&iin A"
end
alter vinp dc = 1.5
op
let idd = -i(vdd)
let ofs = 1000*(v(out) - v(inp))
echo "buf_dc.offset_mv = $&ofs   (OUT - INP at INP = 1.5 V)"
echo "buf_dc.idd_a = $&idd   (at INP = 1.5 V, with the IB branch)"
echo "buf_dc.ib_a = $&@n.xbias.xobba.nsg13_hv_nmos[ids] x4 (the bias's four IB_BUF units)"
.endc
.end
