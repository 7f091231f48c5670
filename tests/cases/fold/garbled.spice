* a capacitor whose value is no number
.subckt star a vss
Cw0 a f1 1f
Cw1 f1 vss two_femto
.ends star
