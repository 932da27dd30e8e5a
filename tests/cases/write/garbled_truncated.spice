* garbled_truncated.spice  rhbd_dffdice_x1 cut off inside a device line
.subckt rhbd_dffdice_x1 D CLK Q VDD VSS
* clock phases
XN_clk_n clk_n CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_clk_n clk_n CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_clk_b clk_b clk_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_clk_b clk_b clk_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* data buffers
XN_d_n d_n D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_d_n d_n D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_d_b d_b d_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_d_b d_b d_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* master write gates, open while CLK is low
XN_tg_mn1 d_b clk_n mn1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_mn1 d_b clk_b mn1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_mn2 d_n clk_n mn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_mn2 d_n clk_b mn2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_mn3 d_b clk_n mn3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_mn3 d_b clk_b mn3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_mn4 d_n clk_n mn4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_mn4 d_n clk_b mn4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* master DICE latch
XN_mn1 mn1 mn2 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_mn1 mn1 mn4 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_mn2 mn2 mn3 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_mn2 mn2 mn1 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_mn3 mn3 mn4 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_mn3 mn3 mn