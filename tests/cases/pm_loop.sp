* Two-pole loop with loading at the break point, for the test of benches/pm.py.
* Amplifier: gain -1000 from r, a pole at 10 Hz, output resistance 10 kOhm into node f; the loop
* returns from f to r through the injection source; the load at r is 100 kOhm || 1 nF. So
*   T(s) = 1000 / (1 + s/(2 pi 10)) * Zi / (Zi + Ro),  Zi = 100k || 1n, Ro = 10k
vinj r f dc 0 ac 0
iinj 0 f dc 0 ac 0
e1 n1 0 0 r 1000
r1 n1 n2 1k
c1 n2 0 15.9155u
e2 n3 0 n2 0 1
ro n3 f 10k
ri r 0 100k
ci r 0 1n
.control
set filetype=binary
alter @vinj[acmag]=1
alter @iinj[acmag]=0
ac dec 50 1 100meg
write vrun.raw v(f) v(r) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 50 1 100meg
write irun.raw v(f) v(r) i(vinj)
.endc
.end
