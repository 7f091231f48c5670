* cut off before .ends
.subckt star a vss
Cw0 a f1 1f
Cw1 f1 vss 1f
