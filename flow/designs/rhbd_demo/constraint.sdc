# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of rhbd_demo
# ----------------------------------------------------------------------------
# The block has no register yet, so its paths are timed against a virtual
# clock that stands for the registers around it.

current_design rhbd_demo

set clk_name   pattern_clock
set clk_period 10.0
set io_pct     0.2

create_clock -name $clk_name -period $clk_period

set_input_delay  [expr {$clk_period * $io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $io_pct}] -clock $clk_name [all_outputs]
