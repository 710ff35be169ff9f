* amalf_buf settling: INP steps +10 mV (1.50 to 1.51 V) at 10 us and back at 30 us,
* 1 ns edges, 2 pF load; settling = last time |OUT - final| exceeds 0.1 mV, from the step.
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
vinp inp 0 pwl(0 1.5 10u 1.5 10.001u 1.51 30u 1.51 30.001u 1.5)
xbuf vdd 0 inp out ibuf amalf_buf
cload out 0 2p
.control
save v(out) v(inp)
tran 1n 50u 0 2n
meas tran vfu find v(out) at=29.9u
meas tran vfd find v(out) at=49.9u
meas tran v0  find v(out) at=9.9u
let eu = abs(v(out) - vfu)
let ed = abs(v(out) - vfd)
meas tran tlu when eu=1e-4 cross=last from=10u to=29.9u
meas tran tld when ed=1e-4 cross=last from=30u to=49.9u
meas tran vmaxu max v(out) from=10u to=29.9u
meas tran vmind min v(out) from=30u to=49.9u
let tsu = tlu - 10u
let tsd = tld - 30u
let ovu = 1000*(vmaxu - vfu)
let ovd = 1000*(vfd - vmind)
let stepu = 1000*(vfu - v0)
echo "buf_step.settle_up_s = $&tsu   (step $&stepu mV, overshoot $&ovu mV)"
echo "buf_step.settle_down_s = $&tsd   (overshoot $&ovd mV)"
.endc
.end
