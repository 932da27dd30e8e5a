* rhbd_aoi21_x1  AND-OR-invert, Y = !((A1 & A2) | B1), kit X1 device sizes
.subckt rhbd_aoi21_x1 A1 A2 B1 Y VDD VSS
XN0 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y A1 net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 net2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B1 net2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_aoi21_x1
