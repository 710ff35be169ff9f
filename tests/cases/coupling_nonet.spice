* Test input of layout/coupling.py: as coupling_ok.spice, with no net yy (a wrong netlist, which it cannot judge)
.subckt amalf_core VDD VSS yy EO1 EO2
X1 EO1 tn1 VSS VSS sg13_hv_nmos w=2u l=1u
X2 EO2 tn2 VSS VSS sg13_hv_nmos w=2u l=1u
X3 tn1 x xea1_tail xea1_tail sg13_hv_pmos w=10u l=2u
X4 tn2 yy xea2_tail xea2_tail sg13_hv_pmos w=10u l=2u
C0 x VSS 2.4e-14
C1 yy x 2.1e-14
Cw2 EO1 VSS 1.2e-15
Cw3 EO2 tn2 5.0e-16
Cw4 x tn1 3.0e-15
Cw5 EO1 x 2.9e-18
.ends
