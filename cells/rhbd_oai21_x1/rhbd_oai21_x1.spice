* rhbd_oai21_x1  OR-AND-invert, Y = !((A1 | A2) & B1), kit X1 device sizes
.subckt rhbd_oai21_x1 A1 A2 B1 Y VDD VSS
XN0 net1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.15u ng=1
XN1 Y B1 net1 VSS sg13_lv_nmos w=0.74u l=0.15u ng=1
XN2 net1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.15u ng=1
XP0 net14 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u ng=1
XP1 Y A2 net14 VDD sg13_lv_pmos w=1.12u l=0.15u ng=1
XP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.15u ng=1
.ends rhbd_oai21_x1
