* rhbd_dffdicer_x1  rising-edge D flip-flop with active-low reset, master and slave DICE latches
.subckt rhbd_dffdicer_x1 D CLK RESET_B Q VDD VSS
* clock phases
XN_clk_n clk_n CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_clk_n clk_n CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_clk_b clk_b clk_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_clk_b clk_b clk_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* reset buffer of the data gating
XN_rb_n rb_n RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rb_n rb_n RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_rb_d rb_d rb_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rb_d rb_d rb_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* reset pull inverters, rst_a for mn1 and sn1, rst_b for mn3 and sn3
XN_rst_a rst_a RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rst_a rst_a RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_rst_b rst_b RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rst_b rst_b RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* data buffers, d_n held at 1 while RESET_B is low
XN_d_n d_n D d_n_s VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN_d_n_r d_n_s rb_d VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_d_n d_n D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP_d_n_r d_n rb_d VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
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
XP_mn3 mn3 mn2 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_mn4 mn4 mn1 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_mn4 mn4 mn3 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
* master reset pulls
XN_rst_mn1 mn1 rst_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN_rst_mn3 mn3 rst_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rst_mn2 mn2 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP_rst_mn4 mn4 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* slave write buffers, one from each master node
XN_sw1_n sw1_n mn1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw1_n sw1_n mn1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw1 sw1 sw1_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw1 sw1 sw1_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw2_n sw2_n mn2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw2_n sw2_n mn2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw2 sw2 sw2_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw2 sw2 sw2_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw3_n sw3_n mn3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw3_n sw3_n mn3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw3 sw3 sw3_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw3 sw3 sw3_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw4_n sw4_n mn4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw4_n sw4_n mn4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_sw4 sw4 sw4_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_sw4 sw4 sw4_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* slave write gates, open while CLK is high
XN_tg_sn1 sw1 clk_b sn1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_sn1 sw1 clk_n sn1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_sn2 sw2 clk_b sn2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_sn2 sw2 clk_n sn2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_sn3 sw3 clk_b sn3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_sn3 sw3 clk_n sn3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN_tg_sn4 sw4 clk_b sn4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_tg_sn4 sw4 clk_n sn4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* slave DICE latch
XN_sn1 sn1 sn2 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_sn1 sn1 sn4 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_sn2 sn2 sn3 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_sn2 sn2 sn1 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_sn3 sn3 sn4 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_sn3 sn3 sn2 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
XN_sn4 sn4 sn1 VSS VSS sg13_lv_nmos w=0.42u l=0.42u ng=1
XP_sn4 sn4 sn3 VDD VDD sg13_lv_pmos w=0.42u l=0.42u ng=1
* slave reset pulls
XN_rst_sn1 sn1 rst_a VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN_rst_sn3 sn3 rst_b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_rst_sn2 sn2 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP_rst_sn4 sn4 RESET_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* output
XN_Q Q sn2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP_Q Q sn2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends rhbd_dffdicer_x1
