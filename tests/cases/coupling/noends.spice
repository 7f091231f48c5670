* a subcircuit cut off before its end
.subckt small g1_1 g1_2 g2_1 g2_2 vss
C1 g1_1 vss 1e-15
C2 g1_2 vss 1e-15
