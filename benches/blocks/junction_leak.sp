* Leakage of one minimum hold-node junction of each kind, for the p+/n+ ratio (design-review case on
* the leakage-reduction formula): net current into a node at 1.5 V from
*   n+: S3's NMOS half (W 0.30, L 0.45, on: gate at VDD), bulk on the substrate at 0 V
*   p+ (REG_DIS): a minimum PMOS switch (W 0.30, L 0.40, off: gate at VDD) in a well at VDD
*   p+ (regulated): the same in a well at the node's voltage plus 1 mV
* Both diffusions of each device sit on the node, so each figure is two junctions; printed per junction,
* as current INTO the node (the probe source takes what the devices put in: i(v) > 0).
* cells: amalf_lsdn
.option gmin=1e-18 abstol=1e-18
vn xn 0 1.5
xn xn g xn 0 sg13_hv_nmos w=0.3u l=0.45u
vg g 0 {vdd}
vp xp 0 1.5
xp xp g xp g sg13_hv_pmos w=0.3u l=0.4u
vr xr 0 1.5
vw wr 0 1.501
xr xr g xr wr sg13_hv_pmos w=0.3u l=0.4u
.control
op
let n_fa = i(vn)/2*1e15
let p_dis_fa = i(vp)/2*1e15
let p_reg_fa = i(vr)/2*1e15
let p_over_n = abs(p_dis_fa/n_fa)
print n_fa p_dis_fa p_reg_fa p_over_n
.endc
.end
