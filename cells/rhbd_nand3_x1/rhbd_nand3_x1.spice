* rhbd_nand3_x1  three-input NAND, kit X1 device sizes
.subckt rhbd_nand3_x1 A B C Y VDD VSS
XN0 Y A net2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 net2 B net3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 net3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_nand3_x1
