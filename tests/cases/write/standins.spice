* standins.spice  ideal flip-flops for the write bench tests

* Q takes D | Q, from 0
.subckt write_sets_only D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
anext [dig_d dig_q] dig_next or_write
aflop dig_next dig_clk NULL NULL dig_q NULL dff_write_zero
aout  [dig_q] [Q] dac_write
.ends write_sets_only

* Q takes D & Q, from 1
.subckt write_clears_only D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
anext [dig_d dig_q] dig_next and_write
aflop dig_next dig_clk NULL NULL dig_q NULL dff_write_one
aout  [dig_q] [Q] dac_write
.ends write_clears_only

* Q tied high, so the old value 0 is never held
.subckt write_stuck_high D CLK Q VDD VSS
rtie Q VDD 1
.ends write_stuck_high

* high level at 89 % of 1.2 V, just outside the band
.subckt write_high_short D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_zero
aout  [dig_q] [Q] dac_write_high_089
.ends write_high_short

* high level at 91 %, just inside
.subckt write_high_within D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_zero
aout  [dig_q] [Q] dac_write_high_091
.ends write_high_within

* low level at 11 % of 1.2 V, just outside the band
.subckt write_low_short D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_zero
aout  [dig_q] [Q] dac_write_low_011
.ends write_low_short

* low level at 9 %, just inside
.subckt write_low_within D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_zero
aout  [dig_q] [Q] dac_write_low_009
.ends write_low_within

* Q moves 1.05 ns after CLK crosses mid-rail, just after the bench samples it
.subckt write_late D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_late
aout  [dig_q] [Q] dac_write
.ends write_late

* Q moves 0.95 ns after CLK crosses mid-rail, just before
.subckt write_prompt D CLK Q VDD VSS
ain   [D CLK] [dig_d dig_clk] adc_write
aflop dig_d dig_clk NULL NULL dig_q NULL dff_write_prompt
aout  [dig_q] [Q] dac_write
.ends write_prompt

.model adc_write          adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac_write          dac_bridge(out_low=0     out_high=1.2   t_rise=1p t_fall=1p)
.model dac_write_high_089 dac_bridge(out_low=0     out_high=1.068 t_rise=1p t_fall=1p)
.model dac_write_high_091 dac_bridge(out_low=0     out_high=1.092 t_rise=1p t_fall=1p)
.model dac_write_low_011  dac_bridge(out_low=0.132 out_high=1.2   t_rise=1p t_fall=1p)
.model dac_write_low_009  dac_bridge(out_low=0.108 out_high=1.2   t_rise=1p t_fall=1p)
.model or_write           d_or(rise_delay=1p fall_delay=1p)
.model and_write          d_and(rise_delay=1p fall_delay=1p)
.model dff_write_zero     d_dff(clk_delay=100p rise_delay=1p fall_delay=1p ic=0)
.model dff_write_one      d_dff(clk_delay=100p rise_delay=1p fall_delay=1p ic=1)
.model dff_write_late     d_dff(clk_delay=1049p rise_delay=1p fall_delay=1p ic=0)
.model dff_write_prompt   d_dff(clk_delay=949p rise_delay=1p fall_delay=1p ic=0)
