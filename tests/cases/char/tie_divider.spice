* tie_divider  resistor divider standing for a tie-high cell, a test input of rhbd.characterise
.subckt tie_divider L_HI VDD VSS
R1 VDD L_HI 1k
R2 L_HI VSS 9.5k
.ends tie_divider
