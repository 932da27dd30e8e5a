* rhbd_nor2_x1  two-input NOR, kit X1 device sizes
.subckt rhbd_nor2_x1 A B Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B net1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_nor2_x1
