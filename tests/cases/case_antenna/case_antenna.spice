* case_antenna  antenna diodes from A to both rails
.subckt case_antenna A VDD VSS
XD0 VSS A dantenna w=0.84u l=0.84u
XD1 A VDD dpantenna w=0.84u l=1.30u
.ends case_antenna
