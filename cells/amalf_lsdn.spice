* amalf_lsdn: 3.3 V to 1.2 V level shifter for the trim comparator's read-back (CMP1, CMP2).
.subckt amalf_lsdn VDDD VSS IN OUT
* With IN near 1.5 V the input PMOS on VDDD has VGS > 0 and is off, so no input level draws
* static current; the switching point is about one NMOS threshold (0.5 to 0.7 V).
* hv input inverter: hv gates take the 3.3 V swing; the PMOS is wide enough to pull up against a
* minimum NMOS at VDDD 1.08 V with a weak |VGS|
xp1 N1 IN VDDD VDDD sg13_hv_pmos w=1u l=0.4u
xn1 N1 IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* low-side inverter, 1.2 V core devices
xp2 OUT N1 VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u
xn2 OUT N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends amalf_lsdn
