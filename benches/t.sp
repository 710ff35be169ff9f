* trial
* cells: amalf_lsdn
vdd vddd 0 {vddd}
vin in 0 0.5
x1 vddd 0 in out amalf_lsdn
.control
op
let a = v(out)
echo "vout = $&a"
write t.raw v(out)
.endc
.end
