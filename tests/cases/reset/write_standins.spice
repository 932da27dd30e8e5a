* write_standins.spice  ideal flip-flops with RESET_B for the write bench tests

* RESET_B is a pin and does nothing
.subckt write_reset_ignored D CLK RESET_B Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_reset
aflop dig_d dig_clk NULL NULL dig_q NULL dff_reset
aout  [dig_q] [Q] dac_reset
.ends write_reset_ignored

* Q is cleared while RESET_B is high
.subckt write_reset_active_high D CLK RESET_B Q VDD VSS
ain   [D CLK RESET_B] [dig_d dig_clk dig_clear] adc_reset
aflop dig_d dig_clk NULL dig_clear dig_q NULL dff_reset
aout  [dig_q] [Q] dac_reset
.ends write_reset_active_high

* the clear ends 1.55 ns after RESET_B crosses mid-rail, just after the capture edge
.subckt write_release_late D CLK RESET_B Q VDD VSS
ain   [D CLK RESET_B] [dig_d dig_clk dig_rb] adc_reset
ainv  dig_rb dig_clear inv_release_late
aflop dig_d dig_clk NULL dig_clear dig_q NULL dff_reset
aout  [dig_q] [Q] dac_reset
.ends write_release_late

* the clear ends 1.45 ns after RESET_B crosses mid-rail, just before
.subckt write_release_prompt D CLK RESET_B Q VDD VSS
ain   [D CLK RESET_B] [dig_d dig_clk dig_rb] adc_reset
ainv  dig_rb dig_clear inv_release_prompt
aflop dig_d dig_clk NULL dig_clear dig_q NULL dff_reset
aout  [dig_q] [Q] dac_reset
.ends write_release_prompt

* an active-low set, which the bench does not drive
.subckt write_set D CLK SET_B Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_reset
aflop dig_d dig_clk NULL NULL dig_q NULL dff_reset
aout  [dig_q] [Q] dac_reset
.ends write_set

.model adc_reset          adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac_reset          dac_bridge(out_low=0 out_high=1.2 t_rise=1p t_fall=1p)
.model dff_reset          d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model inv_release_late   d_inverter(rise_delay=1p fall_delay=1550p)
.model inv_release_prompt d_inverter(rise_delay=1p fall_delay=1450p)
