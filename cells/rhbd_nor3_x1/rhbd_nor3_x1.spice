* rhbd_nor3_x1  three-input NOR, kit X1 device sizes
.subckt rhbd_nor3_x1 A B C Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XN2 Y C VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XP0 net3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 net2 B net3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y C net2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_nor3_x1
