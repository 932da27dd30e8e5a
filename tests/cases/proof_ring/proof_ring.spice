* proof_ring  bare template ring 20.16 um wide, no devices
.subckt proof_ring VDD VSS
.ends proof_ring
