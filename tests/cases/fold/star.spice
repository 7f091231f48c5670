* fill-like floating conductors, with answers worked by hand in tests/test_foldfloat.py
.subckt star a b vss
X1 a b n vss sg13_lv_nmos w=1u l=0.13u
* f1 between a (1 fF), b (1 fF) and vss (2 fF): a-b 0.25 fF, a-vss 0.5 fF, b-vss 0.5 fF
Cw0 a f1 1f
Cw1 f1 b 1e-15
Cw2 vss f1 2e-15
* f2 - f3 in series from n to vss, 3 fF each: n-vss 1.5 fF; n is held by X1, so it is kept
Cw3 n f2 3e-15
Cw4 f2 f3 3e-15
Cw5 f3 vss 3e-15
* a direct capacitor is kept and summed with the folded one: a-b 0.25 + 0.1 fF
Cw6 a b 0.1f
* f4 and f5 couple only to each other: dropped
Cw7 f4 f5 5e-15
Rfloat0 f1 0 1e15
Rfloat1 f4 0 1e15
.ends star
