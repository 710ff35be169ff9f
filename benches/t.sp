* trial
vdd vddd 0 {vddd}
vin in 0 0.5
x1 vddd 0 in out amalf_lsdn
.control
op
let a = v(out)
echo "t.vout = $&a"
print v(out)
.endc
.end
