* AMALF model: the trim comparator's read-back threshold, amalf_lsdn alone on VDDD at 27 C
* The trim reads each EA's output through amalf_lsdn; the comparator decides where that output
* crosses the level shifter's threshold, not at the follower's level. model/bench.py takes the input
* at which OUT crosses half VDDD (input rising) for the comparator-to-follower shift. 1 mV steps
* over 0 to VDD: the threshold is about one hv NMOS threshold (0.5 to 0.7 V, amalf_lsdn's notes).
.include cells/amalf_lsdn.spice
vddd vddd 0 {vddd}
vin lt_in 0 0
xlt vddd 0 lt_in lt_out amalf_lsdn
* the circuit temperature of the sweep, as a node (1 V a degree)
btemp 0 tread i=temper
rtemp tread 0 1
.control
set filetype=binary
option temp=27
dc vin 0 $vdd 1m
write lsdn_27.raw v(lt_in) v(lt_out) v(vddd) v(tread)
.endc
.end
