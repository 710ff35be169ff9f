*ng_script
* one state of the regulation bench: an attempt an aid until one solves

* Sourced by benches/regulation.sp with aids (a list) and tstate (C) set. Aid 0 is source stepping
* alone, any other the dynamic gmin-stepping factor. The transient op is off, so a failed attempt
* leaves no EO1 vector.
set ok = 0
foreach aid $aids
  if $ok eq 0
    reset
    optran 1 1 1 0 1u 0
    if $aid eq 0
      optran 1 0 1 0 1u 0
    else
      option gminfactor = $aid
    end
    option temp = $tstate
    op
    if length(v(xana.eo1)) gt 0
      set ok = 1
      echo "solved $aid"
    else
      echo "unsolved $aid"
    end
  end
end
if $ok eq 0
  echo "gave up"
  quit
end
