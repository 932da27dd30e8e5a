* case_inv_long  inverter with storage-size devices, W/L = 0.42/0.42
.subckt case_inv_long A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
.ends case_inv_long
