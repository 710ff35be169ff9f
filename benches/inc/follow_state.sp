*ng_script
* one follower state of the regulation bench: codes (t1, t2), CAL and REG_DIS low

* Sourced by benches/regulation.sp with t1 and t2 set; leaves e1 and e2 (mV). A state solved before
* is taken from the lists fkeys, fe1 and fe2, not solved again: the same parameters and nodesets give
* the same solution, and the SAR and the nearest-code walk come back to codes 15 to 17 often.
let u = $t1*32 + $t2
set fkey = "$&u"
set n = 0
set hit = 0
foreach k $fkeys
  let u = $n + 1
  set n = "$&u"
  if $k eq $fkey
    set hit = $n
  end
end
if $hit gt 0
  let e1 = $fe1[$hit]
  let e2 = $fe2[$hit]
else
  alterparam code1 = $t1
  alterparam code2 = $t2
  set aids = ( 3 10 5 2 0 )
  set tstate = 27
  source $ROOT/benches/inc/solve_state.sp
  let e1 = (v(xana.eo1) - v(xana.xcore.x))*1e3
  let e2 = (v(xana.eo2) - v(xana.y))*1e3
  echo "follow $t1 $&e1 $t2 $&e2"
  set fkeys = ( $fkeys $fkey )
  set fe1 = ( $fe1 $&e1 )
  set fe2 = ( $fe2 $&e2 )
end
