* rhbd_xnor2_x1  exclusive NOR, Y = !(A ^ B), kit X1 device sizes
.subckt rhbd_xnor2_x1 A B Y VDD VSS
* net1 = !(A & B)
XN0 net1 B net2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN1 net2 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP1 net1 B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
* Y = !((A | B) & net1)
XN2 net3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y net1 net3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 net3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 net4 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 Y B net4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 Y net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_xnor2_x1
