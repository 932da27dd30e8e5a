* leaky_input  buffer stand-in whose input leaks to VSS, a test input of rhbd.characterise
.subckt leaky_input A Y VDD VSS
R1 A Y 1k
R2 A VSS 12k
R3 VDD VSS 24k
.ends leaky_input
