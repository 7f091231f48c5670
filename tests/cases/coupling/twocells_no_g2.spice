* gate nets of cell 2 missing on M2 (g2_2 has no capacitor)
.subckt small g1_1 g1_2 g2_1 g2_2 dl_1 vss
C1 g1_1 vss 1e-15
C2 g1_2 vss 1e-15
C3 g2_1 dl_1 1e-15
.ends small
