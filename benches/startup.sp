* AMALF start-up: bias current within 5 % of its final value 100 us after a 10 us ramp to 3.0 V.
* The ramp's level is the specification's, {3.0 + 0}, not the corner's vdd. The bias current is what
* amalf_bias sinks from EA1's IB pin (xob1a, xob1b). Two transients (design review F9):
*   1. power-up: VDDD ramps from 0 in 2 us, VDD and VREF in 10 us, the logic inputs at their levels;
*   2. zero-current state: the same power-up, but bench switches hold the bias core where no current
*      flows until 12 us, after VDD has settled (.ic does not hold it: under uic the devices move it
*      before the first point); released, the core leaves that state only through its start-up
*      circuit. VDD is not stepped to 3.0 V at t = 0: from its Norton source and uic the first
*      timepoint does not solve ('trouble with node vddd').
* error_pct = 100*|I(100 us)/I(1 ms) - 1|, the worse of the two. A run whose current at 1 ms is below
* 100 nA never started (I_B is 0.34 to 0.86 uA over the corners, a stuck core carries femtoamps) and
* counts 100 %. Each writes startup_RUN.raw (the datasheet's curve).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
.param smp=1 smp2=1 vsup={3.0 + 0} zc=0
* zero-current clamps (zc = 1 only): closed until 12 us, then open; with zc = 0 they stay open
izc 0 zcl pwl(0 {zc*3.3} 12u {zc*3.3} 12.01u 0)
rzc zcl 0 1
szc1 xana.xbias.pg vdd zcl 0 swzc
szc2 xana.xbias.og vdd zcl 0 swzc
szc3 xana.xbias.ng 0 zcl 0 swzc
szc4 xana.xbias.su 0 zcl 0 swzc
szc5 xana.xbias.nd 0 zcl 0 swzc
.model swzc sw(vt=1 vh=0.1 ron=1k roff=1e15)
.option gmin=1e-15
.control
* the worse of the two errors; a run whose measure failed leaves its variable unset, and the figure is
* then not printed
foreach run 0 1
  alterparam zc=$run
  reset
  save @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] @n.xana.xbias.xob1b.nsg13_hv_nmos[ids] v(vdd)
  * steps of at most 0.2 us: with 2 us the zero-current run at ss_cold stopped as the start-up
  * circuit released the core (timestep too small at 18.3 us, node vddd)
  tran 0.5u 1m 0 0.2u uic
  let ib = @n.xana.xbias.xob1a.nsg13_hv_nmos[ids] + @n.xana.xbias.xob1b.nsg13_hv_nmos[ids]
  meas tran i100 find ib at=100u
  meas tran ifinal find ib at=1m
  meas tran i12us find ib at=11.99u
  let err = 100*abs(i100/ifinal - 1)*(ifinal ge 100n) + 100*(ifinal lt 100n)
  let ifin_na = ifinal*1e9
  let i12us_na = i12us*1e9
  echo "ib_12us_na_$run = $&i12us_na"
  echo "error_pct_$run = $&err"
  echo "ib_final_na_$run = $&ifin_na"
  set e$run = "$&err"
  write startup_{$run}.raw ib
end
let worst = $e0*($e0 ge $e1) + $e1*($e1 gt $e0)
echo "error_pct = $&worst"
.endc
.end
