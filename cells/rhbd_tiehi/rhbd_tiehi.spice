* rhbd_tiehi  tie-high, output PMOS gated from a diode-held node
.subckt rhbd_tiehi L_HI VDD VSS
XN0 hold hold VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 L_HI hold VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_tiehi
