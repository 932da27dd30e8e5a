* rhbd_tielo  tie-low, output NMOS gated from a diode-held node
.subckt rhbd_tielo L_LO VDD VSS
XN0 L_LO hold VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 hold hold VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ends rhbd_tielo
