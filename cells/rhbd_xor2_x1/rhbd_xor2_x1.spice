* rhbd_xor2_x1  exclusive OR, X = A ^ B, kit X1 device sizes
.subckt rhbd_xor2_x1 A B X VDD VSS
* net1 = !(A | B)
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 net6 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP1 net1 B net6 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
* X = !((A & B) | net1)
XN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 X B net3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 net3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 net5 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 X net1 net5 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 net5 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_xor2_x1
