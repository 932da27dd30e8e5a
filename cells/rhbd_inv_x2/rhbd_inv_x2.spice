* rhbd_inv_x2  inverter, kit X2 device sizes in two fingers
.subckt rhbd_inv_x2 A Y VDD VSS
XN0 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 VDD A Y VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_inv_x2
