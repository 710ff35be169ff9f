* amalf_lsup: 1.2 V to 3.3 V level shifter (controller outputs to the analog phase logic, codes).
* Cross-coupled hv PMOS latch pulled down by hv NMOS driven from IN and its low-side complement.
* No static current in either state. OUT follows IN; OUTB is its complement.
.subckt amalf_lsup VDD VDDD VSS IN OUT OUTB
* low-side inverter, 1.2 V core devices: makes INB for the second pull-down
xpi INB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
xni INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pull-downs: hv NMOS with a 1.08 to 1.32 V gate drive (only about 0.4 V over threshold at ss_cold),
* so wide, to overpower the latch PMOS
xn1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u
xn2 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u
* latch PMOS: narrow and long so the pull-downs win the fight at the slow corner
xp1 OUTB OUT VDD VDD sg13_hv_pmos w=0.3u l=1u
xp2 OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=1u
.ends amalf_lsup
