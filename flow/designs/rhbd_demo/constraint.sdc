# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of rhbd_demo
# ----------------------------------------------------------------------------

current_design rhbd_demo

set clk_name   clock
set clk_port   clock
set clk_period 10.0
set io_pct     0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port]

# The block has no data input, so only its outputs are constrained.
set_output_delay [expr {$clk_period * $io_pct}] -clock $clk_name [all_outputs]
