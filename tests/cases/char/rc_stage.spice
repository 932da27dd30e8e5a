* rc_stage  ideal RC stage, a test input of rhbd.characterise
.subckt rc_stage A Y VDD VSS
R1 A Y 100k
C1 Y VSS 10f
.ends rc_stage
