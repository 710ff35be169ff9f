* Test input of layout/coupling.py: as coupling_ok.spice, with EO2 coupled to Y (2 aF + 2 aF, over 3 aF)
.subckt amalf_core VDD VSS Y EO1 EO2
X1 EO1 tn1 VSS VSS sg13_hv_nmos w=2u l=1u
X2 EO2 tn2 VSS VSS sg13_hv_nmos w=2u l=1u
X3 tn1 x xea1_tail xea1_tail sg13_hv_pmos w=10u l=2u
X4 tn2 Y xea2_tail xea2_tail sg13_hv_pmos w=10u l=2u
C0 x VSS 2.4e-14
C1 Y x 2.1e-14
Cw2 EO1 VSS 1.2e-15
Cw3 EO2 tn2 5.0e-16
Cw4 x tn1 3.0e-15
Cw5 EO1 x 2.9e-18
Cw6 EO2 Y 2e-18
Cw7 Y EO2 2a
.ends
