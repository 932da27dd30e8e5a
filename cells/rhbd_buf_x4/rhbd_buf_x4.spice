* rhbd_buf_x4  buffer, kit X4 device sizes
.subckt rhbd_buf_x4 A X VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 VSS net1 X VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 VDD A net1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP1 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP2 VDD net1 X VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_buf_x4
