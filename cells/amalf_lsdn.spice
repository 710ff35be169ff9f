* amalf_lsdn placeholder
.subckt amalf_lsdn VDDD VSS IN OUT
xmp OUT IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u
xmn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
