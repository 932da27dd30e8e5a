* rhbd_buf_x2  buffer, kit X2 device sizes
.subckt rhbd_buf_x2 A X VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_buf_x2
