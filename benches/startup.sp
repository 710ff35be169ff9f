* AMALF start-up: bias current within 5 % of its final value 100 us after a 10 us ramp to 3.0 V
* The ramp's level is the specification's, {3.0 + 0}, not the corner's vdd. The circuit samples VREF
* throughout. The bias current is what amalf_bias sinks from EA1's IB pin (output units xob1a, xob1b).
* Two transients (design review F9):
*   1. power-up: VDD, VREF and the logic inputs ramp from 0 to their levels in 10 us;
*   2. zero-current state: VDD at 3.0 V from t = 0 with the bias core's nodes set where no current
*      flows (PMOS gates and source node at VDD, NMOS gate, start-up node and converter at 0), so the
*      core leaves that state only through its start-up circuit; 100 us counts from t = 0.
* error_pct = 100 * |I(100 us) / I(1 ms) - 1| for each; the worse of the two is the figure.
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
.param smp=1 smp2=1 vsup={3.0 + 0} zc=0
* zero-current state of the bias core (zc = 1; with zc = 0 these equal the power-up's 0 V start)
.ic v(xana.xbias.pg)={zc*vsup} v(xana.xbias.sb)={zc*vsup} v(xana.xbias.ng)=0 v(xana.xbias.su)=0
+ v(xana.xbias.og)={zc*vsup} v(xana.xbias.d1)={zc*vsup} v(xana.xbias.a)=0 v(xana.xbias.nd)=0
.option gmin=1e-15
.control
* the worse of the two errors; a run whose measure failed leaves its variable unset, and the figure is
* then not printed
foreach run 0 1
  alterparam zc=$run
  if $run eq 1
    alterparam vdd0=3.0
  end
  reset
  save @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] @n.xana.xbias.xob1b.nsg13_hv_nmos[ids] v(xana.xbias.pg) v(vdd)
  tran 0.5u 1m 0 2u uic
  let ib = @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] + @n.xana.xbias.xob1b.nsg13_hv_nmos[ids]
  meas tran i100 find ib at=100u
  meas tran ifinal find ib at=1m
  meas tran pg0 find v(xana.xbias.pg) at=1u
  let err = 100*abs(i100/ifinal - 1)
  let ifin_na = ifinal*1e9
  echo "error_pct_$run = $&err"
  echo "ib_final_na_$run = $&ifin_na"
  set e$run = "$&err"
end
let worst = $e0*($e0 ge $e1) + $e1*($e1 gt $e0)
echo "error_pct = $&worst"
.endc
.end
