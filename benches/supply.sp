* AMALF supply: VDD current in hold at 3.3 V, 27 C, from a transient (an operating point can leave
* latches metastable). The circuit samples VREF for 100 us, then holds with regulation on, so the EA
* outputs sit at their real hold level (R3); the current is averaged over the last 100 us of hold.
* VDDD feeds only the level shifters' low sides and the read-back shifters, so its current is the
* shifters' current, reported apart (R3).
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_dc.sp
.param smp=1 smp2=0 tsmp=100u
* the supplies' 0 V current probes
.param probe=1
.option gmin=1e-15
.control
tran 0.2u 400u 0 1u uic
meas tran idd avg i(vpdd) from=300u to=400u
meas tran iddd avg i(vpddd) from=300u to=400u
meas tran veo1 find v(xana.eo1) at=400u
meas tran vx find v(xana.xcore.x) at=400u
let idd_ua = idd*1e6
let idd_vddd_ua = iddd*1e6
let eo1_minus_x_mv = (veo1 - vx)*1e3
echo "idd_ua = $&idd_ua"
echo "idd_vddd_ua = $&idd_vddd_ua"
echo "eo1_minus_x_mv = $&eo1_minus_x_mv"
.endc
.end
