* flop_reset  port lists of flip-flops with a clear, for the characteriser's plan
.subckt flop_reset D CLK RESET_B Q VDD VSS
r1 D Q 1meg
c1 CLK VSS 1f
c2 RESET_B VSS 1f
.ends flop_reset
.subckt flop_reset_pair Q Q_N CLK D RESET_B VDD VSS
r1 D Q 1meg
r2 D Q_N 1meg
c1 RESET_B VSS 1f
.ends flop_reset_pair
.subckt flop_reset_high D CLK RESET Q VDD VSS
r1 D Q 1meg
c1 RESET VSS 1f
.ends flop_reset_high
