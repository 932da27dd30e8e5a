* case_nand2_metal2  series NMOS stack and parallel PMOS pair, kit X1 sizes
.subckt case_nand2_metal2 A B Y VDD VSS
XN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends case_nand2_metal2
