* a capacitor whose value is no number
.subckt small g1_1 g1_2 g2_1 g2_2 dl_1 vss
C1 g1_1 vss 1e-15
C2 g1_2 vss one_femto
C3 g2_1 dl_1 1e-15
C4 g2_2 dl_1 1e-15
.ends small
