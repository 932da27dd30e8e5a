* case_dice_pull  DICE storage cell with a reset pull on n1 beside the drain of n3
.subckt case_dice_pull n1 n3 rst VDD VSS
XN1 n1 n2 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP1 n1 n4 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN2 n2 n3 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN3 n3 n4 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN4 n4 n1 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_rst n1 rst VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends case_dice_pull
