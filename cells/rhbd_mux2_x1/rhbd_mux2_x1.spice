* rhbd_mux2_x1  two-input multiplexer, X = S ? A1 : A0, kit X1 device sizes
.subckt rhbd_mux2_x1 A0 A1 S X VDD VSS
* s_n = !S
XN0 s_n S VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP0 s_n S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
* net6 = !((A0 & s_n) | (A1 & S))
XN1 net6 A0 net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 net1 s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 net6 A1 net3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 net3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 net4 S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP2 net6 A0 net4 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP3 net5 s_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
XP4 net6 A1 net5 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
* X = !net6
XN5 X net6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 X net6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_mux2_x1
