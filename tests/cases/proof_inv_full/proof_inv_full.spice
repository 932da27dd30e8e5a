* proof_inv_full  inverter with fingers at the full zone heights
.subckt proof_inv_full A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.06u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.30u l=0.13u ng=1
.ends proof_inv_full
