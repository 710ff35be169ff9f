* amalf_ea + amalf_trimdac on amalf_bias: trim range at pre-trim offsets of -8 and +8 mV
* cells: amalf_bias amalf_ea amalf_trimdac
* The offset is a source in series with INP (INP = X + vos), X at 1.5 V. The SAR runs as the
* controller runs it, one operating point a bit, MSB first, with the EA as a comparator (CAL high,
* INN on X, OUT read against the read-back threshold 0.6 V): a trial bit is kept when OUT reads low.
* The found code is then applied with the EA as a follower (CAL low, OUT to INN through 30 kOhm,
* 500 fF), and the residual OUT - X must be within half a step (0.25 mV). A code sweep in follower
* mode gives the step, the range ends and the nearest code's error for comparison. The transient
* operating point is off, so an operating point that does not solve leaves no OUT and fails the deck.
.option nodedamping
.include $ROOT/benches/inc/bias_op.sp
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vx   x    0 1.5
vos  inp  x  0
vcal cal  0 0
vcalb calb 0 {vdd}
vcode code 0 0

* bias, with loads on the outputs this deck does not use
vrs  vrs  0 1.5
rvref vrs vref 10k
xbias vddb 0 vref ib ib2 ibuf iref id2 amalf_bias
xlb2 ib2 ib2 vddb vddb sg13_hv_pmos w=2u l=4u
xlbb ibuf ibuf vddb vddb sg13_hv_pmos w=4u l=4u
xld2 id2 id2 vddb vddb sg13_hv_pmos w=2u l=10u m=42

* code to bits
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

* EA and its DAC; rfb closes the follower, rcmp puts INN on X for the comparator
xea  vdd  0 inp inn out ib trp trn cal calb amalf_ea
xdac vdda 0 iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b trp trn cal calb amalf_trimdac
rfb  out inn 30k
rcmp inn x   1e15
cl   out 0 500f

.control
optran 0 1 1 0 1u 0
set vsup = $&@vdd[dc]
set fails = 0
foreach vos_mv -8 8
  let vos_v = $vos_mv*1e-3
  alter vos dc = vos_v

* SAR in comparator mode
  alter rfb = 1e15
  alter rcmp = 30k
  alter cl = 20f
  alter vcal dc = $vsup
  alter vcalb dc = 0
  set sarcode = 0
  foreach bit 16 8 4 2 1
    let trial = $sarcode + $bit
    set trialcode = "$&trial"
    alter vcode dc = $trialcode
    destroy all
    op
    if length(v(out)) gt 0
      let vo = v(out)
      if vo lt 0.6
        set sarcode = $trialcode
      end
    else
      echo "ea_range: operating point failed at code $trialcode"
      set fails = 1
    end
  end

* follower with the found code, then the code sweep
  alter rfb = 30k
  alter rcmp = 1e15
  alter cl = 500f
  alter vcal dc = 0
  alter vcalb dc = $vsup
  alter vcode dc = $sarcode
  destroy all
  op
  set solved = 0
  if length(v(out)) gt 0
    set solved = 1
  end
  if $solved eq 0
    echo "ea_range: operating point failed at code $sarcode"
    set fails = 1
  end
  let res = (v(out) - v(x))*1e3
  set res_mv = "$&res"
  dc vcode 0 31 1
  let e = (v(out) - v(x))*1e3
  let ae = abs(e)
  let enear = vecmin(ae)
  let e0 = e[0]
  let e31 = e[31]
  let step = (e31 - e0)/31
  echo "ea_range.vos $vos_mv mV: sar code $sarcode residual_mv $res_mv  (nearest code |error| $&enear mV; code 0 $&e0 mV, code 31 $&e31 mV, step $&step mV)"
  let bad = abs($res_mv) gt 0.25
  if bad
    set fails = 1
  end
end
if $fails eq 0
  echo "ea_range.result: PASS (residual within 0.25 mV at -8 and +8 mV)"
else
  echo "ea_range.result: FAIL (residual beyond 0.25 mV, or an operating point failed)"
end
.endc
.end
