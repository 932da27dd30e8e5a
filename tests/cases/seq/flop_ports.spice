* flop_ports  port list of a flip-flop, for the characteriser's plan
.subckt flop_ports D CLK Q VDD VSS
r1 D Q 1meg
c1 CLK VSS 1f
.ends flop_ports
.subckt flop_two_outputs D CLK Q QN VDD VSS
r1 D Q 1meg
r2 D QN 1meg
.ends flop_two_outputs
.subckt flop_no_ground D CLK Q VDD
r1 D Q 1meg
.ends flop_no_ground
