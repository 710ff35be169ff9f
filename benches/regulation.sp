* AMALF regulation: switch-terminal voltage after a 27 C trim, on one mismatch draw
* cells: amalf_core amalf_phase amalf_buf amalf_bias amalf_lsup amalf_lsdn
.include cells/amalf_core.spice
.include cells/amalf_ana.spice
.include benches/inc/ana_op.sp
* trim DAC steering nodes: an on bit one VSG (1.25 V) up, an off bit near TRN (VDD - 0.95 V with the
* comparator low); extracted-core names, ignored on the schematic (doc/failures.md)
.param nbo1={cal1*(1-hi1)*(vdd-0.95) + (1-cal1*(1-hi1))*1.25}
.param nbo2={cal2*(1-hi2)*(vdd-0.95) + (1-cal2*(1-hi2))*1.25}
.nodeset v(xana.xcore.xdac1_nb0)={1.25 + (nbo1-1.25)*(1-(floor(code1/1)-2*floor(code1/2)))}
+ v(xana.xcore.xdac1_nb1)={1.25 + (nbo1-1.25)*(1-(floor(code1/2)-2*floor(code1/4)))}
+ v(xana.xcore.xdac1_nb2)={1.25 + (nbo1-1.25)*(1-(floor(code1/4)-2*floor(code1/8)))}
+ v(xana.xcore.xdac1_nb3)={1.25 + (nbo1-1.25)*(1-(floor(code1/8)-2*floor(code1/16)))}
+ v(xana.xcore.xdac1_nb4)={1.25 + (nbo1-1.25)*(1-(floor(code1/16)-2*floor(code1/32)))}
+ v(xana.xcore.xdac1_nh)={nbo1}
+ v(xana.xcore.xdac2_nb0)={1.25 + (nbo2-1.25)*(1-(floor(code2/1)-2*floor(code2/2)))}
+ v(xana.xcore.xdac2_nb1)={1.25 + (nbo2-1.25)*(1-(floor(code2/2)-2*floor(code2/4)))}
+ v(xana.xcore.xdac2_nb2)={1.25 + (nbo2-1.25)*(1-(floor(code2/4)-2*floor(code2/8)))}
+ v(xana.xcore.xdac2_nb3)={1.25 + (nbo2-1.25)*(1-(floor(code2/8)-2*floor(code2/16)))}
+ v(xana.xcore.xdac2_nb4)={1.25 + (nbo2-1.25)*(1-(floor(code2/16)-2*floor(code2/32)))}
+ v(xana.xcore.xdac2_nh)={nbo2}
* hold node's DC feed (R8): a resistor, since a branch element on X stops the trim states' ops;
* 1 Ohm in hold (feed = 1), open in the sample phase
.param feed=0
rfx vrefs xana.xcore.x {1/(1e-15 + feed)}
* node damping: PSP has no step limiting; itl1 500: most states take 90 to 320 Newton iterations
.option klu nodedamping gminfactor=3 itl1=500
.control
* the bench's temperature (the corner's .temp) and the logic high level, kept in set variables
set tbench = $temp
set vh = $&@vddd[dc]
echo "trim at 27 C, hold at $tbench C"
* ---- 0. pre-trim follower errors at 27 C, codes 15 and 16 on both EAs: the offset (their mean)
* and the step sK = E(16) - E(15), from which each trial's comparator side is predicted ----
set fkeys = ( -1 )
set fe1 = ( 0 )
set fe2 = ( 0 )
foreach t 15 16
  set t1 = $t
  set t2 = $t
  source $ROOT/benches/inc/follow_state.sp
  set e1_$t = "$&e1"
  set e2_$t = "$&e2"
end
let u = $e1_16 - $e1_15
set s1 = "$&u"
let u = $e2_16 - $e2_15
set s2 = "$&u"
* ---- 1. SAR trim of EA1: CAL1 and REG_DIS high, EA2 a follower at mid code. Each trial's op starts
* from nodesets on EA1's output and first-stage node at the predicted rail (hi1); they only start
* Newton's iteration (the comparator has one DC solution), and a wrong guess shows as CMP against hi ----
alterparam cal1 = 1
alterparam regdis = 1
alterparam code2 = 16
set c1 = 0
foreach w 16 8 4 2 1
  let t = $c1 + $w
  set t = "$&t"
  * predicted comparator side from the follower line through codes 15 and 16, shifted half a step;
  * within half a step of the trip point, from a follower op at the trial code itself
  let pr = $e1_15 + ($t - 15)*$s1 - 0.5*$s1
  if abs(pr) lt 0.5*$s1
    alterparam cal1 = 0
    alterparam regdis = 0
    set t1 = $t
    set t2 = 16
    source $ROOT/benches/inc/follow_state.sp
    let pr = e1 - 0.5*$s1
    alterparam cal1 = 1
    alterparam regdis = 1
  end
  let hi = pr gt 0
  set hi = "$&hi"
  alterparam code1 = $t
  alterparam hi1 = $hi
  set aids = ( 3 10 5 0 )
  set tstate = 27
  source $ROOT/benches/inc/solve_state.sp
  let cmpv = v(cmp1)
  let eov = v(xana.eo1)
  set keep = 0
  if cmpv lt 0.5*$vh
    set c1 = $t
    set keep = 1
  end
  echo "sar 1 $w $&cmpv $&eov $keep $hi"
end
* ---- EA2: CAL1 low, CAL2 and REG_DIS high, code1 as found ----
alterparam cal1 = 0
alterparam hi1 = 0
alterparam cal2 = 1
alterparam code1 = $c1
set c2 = 0
foreach w 16 8 4 2 1
  let t = $c2 + $w
  set t = "$&t"
  * predicted comparator side from the follower line through codes 15 and 16, shifted half a step;
  * within half a step of the trip point, from a follower op at the trial code itself
  let pr = $e2_15 + ($t - 15)*$s2 - 0.5*$s2
  if abs(pr) lt 0.5*$s2
    alterparam cal2 = 0
    alterparam regdis = 0
    set t1 = $c1
    set t2 = $t
    source $ROOT/benches/inc/follow_state.sp
    let pr = e2 - 0.5*$s2
    alterparam cal2 = 1
    alterparam regdis = 1
  end
  let hi = pr gt 0
  set hi = "$&hi"
  alterparam code2 = $t
  alterparam hi2 = $hi
  set aids = ( 3 10 5 0 )
  set tstate = 27
  source $ROOT/benches/inc/solve_state.sp
  let cmpv = v(cmp2)
  let eov = v(xana.eo2)
  set keep = 0
  if cmpv lt 0.5*$vh
    set c2 = $t
    set keep = 1
  end
  echo "sar 2 $w $&cmpv $&eov $keep $hi"
end
alterparam hi2 = 0
echo "found $c1 $c2"
* ---- 2. follower errors at 27 C: CAL and REG_DIS low ----
alterparam cal2 = 0
alterparam regdis = 0
* the found codes and their neighbours: index 0, 1, 2 below is code c, c - 1, c + 1 (clipped to
* 0..31; a clipped neighbour gets 1e9 mV)
foreach t 0 1 2
  if $t lt 3
    let u = $c1 + ($t eq 1)*(-1*($c1 gt 0)) + ($t eq 2)*($c1 lt 31)
    set t1 = "$&u"
    let u = $c2 + ($t eq 1)*(-1*($c2 gt 0)) + ($t eq 2)*($c2 lt 31)
    set t2 = "$&u"
  else
    set t1 = $t
    set t2 = $t
  end
  source $ROOT/benches/inc/follow_state.sp
  set e1_$t = "$&e1"
  set e2_$t = "$&e2"
  if ($t eq 1) and ($t1 eq $c1)
    set e1_1 = 1e9
  end
  if ($t eq 2) and ($t1 eq $c1)
    set e1_2 = 1e9
  end
  if ($t eq 1) and ($t2 eq $c2)
    set e2_1 = 1e9
  end
  if ($t eq 2) and ($t2 eq $c2)
    set e2_2 = 1e9
  end
end
* best of the three for each EA (nk, enk), and the direction dk of a further walk (gok = 1)
set n1 = $c1
set en1 = $e1_0
set go1 = 0
if (abs($e1_1) lt abs($e1_0)) and (abs($e1_1) le abs($e1_2))
  let u = $c1 - 1
  set n1 = "$&u"
  set en1 = $e1_1
  set d1 = -1
  set go1 = 1
end
if (abs($e1_2) lt abs($e1_0)) and (abs($e1_2) lt abs($e1_1))
  let u = $c1 + 1
  set n1 = "$&u"
  set en1 = $e1_2
  set d1 = 1
  set go1 = 1
end
set n2 = $c2
set en2 = $e2_0
set go2 = 0
if (abs($e2_1) lt abs($e2_0)) and (abs($e2_1) le abs($e2_2))
  let u = $c2 - 1
  set n2 = "$&u"
  set en2 = $e2_1
  set d2 = -1
  set go2 = 1
end
if (abs($e2_2) lt abs($e2_0)) and (abs($e2_2) lt abs($e2_1))
  let u = $c2 + 1
  set n2 = "$&u"
  set en2 = $e2_2
  set d2 = 1
  set go2 = 1
end
* walk on while |error| falls, one code at a time, at most 30 steps
repeat 30
  if $go1 eq 1
    let t = $n1 + $d1
    if (t lt 0) or (t gt 31)
      set go1 = 0
    end
  end
  set t1 = $n1
  if $go1 eq 1
    set t1 = "$&t"
  end
  if $go2 eq 1
    let t = $n2 + $d2
    if (t lt 0) or (t gt 31)
      set go2 = 0
    end
  end
  set t2 = $n2
  if $go2 eq 1
    set t2 = "$&t"
  end
  if ($go1 eq 0) and ($go2 eq 0)
    break
  end
  source $ROOT/benches/inc/follow_state.sp
  if $go1 eq 1
    if abs(e1) lt abs($en1)
      set n1 = $t1
      set en1 = "$&e1"
    else
      set go1 = 0
    end
  end
  if $go2 eq 1
    if abs(e2) lt abs($en2)
      set n2 = $t2
      set en2 = "$&e2"
    else
      set go2 = 0
    end
  end
end
* ---- 3. hold with regulation, found codes, at 27 C and at the bench's temperature ----
alterparam smp = 0
alterparam feed = 1
alterparam code1 = $c1
alterparam code2 = $c2
foreach t 27 $tbench
  set aids = ( 3 10 5 2 0 )
  set tstate = $t
  source $ROOT/benches/inc/solve_state.sp
  let s1 = (v(xana.xcore.a) - v(xana.xcore.x))*1e3
  let s4 = (v(xana.xcore.b) - v(xana.y))*1e3
  echo "hold $t $&s1 $&s4"
end
.endc
.end
