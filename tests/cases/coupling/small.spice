* small core for tests/test_coupling.py: every sum below is known by hand
.subckt small g1_1 g1_2 g1_3 g2_1 g2_2 g2_3 dl_1 dl_2 dl_3 dle ifb lo_1 lo_2 rf vss
X0 dl_1 g2_1 s2_1 vss sg13_lv_nmos w=2u l=0.13u
* g1_1: 1 fF to vss, 0.5 fF to dl_1 written in both orders (0.2 + 0.3), 0.1 fF to lo_1
C1 g1_1 vss 1e-15
C2 g1_1 dl_1 0.2f
C3 dl_1 g1_1 3e-16
C4 lo_1 g1_1 1e-16
* g1_2, g1_3: 1 fF to vss only
C5 g1_2 vss 1f
C6 vss g1_3 1.0e-15
* g2_1: 3 fF to dl_1, 2 fF to ifb, 0.4 fF to lo_1, 0.25 fF to rf
C7 g2_1 dl_1 3f
C8 g2_1 ifb 2e-15
C9 g2_1 lo_1 4e-16
C10 rf g2_1 250a
* g2_2: 3 fF to dl_2 on a continuation line, 1 fF to dle, 0.4 fF to lo_2
C11 g2_2 dl_2
+ 3e-15
C12 dle g2_2 1e-15
C13 g2_2 lo_2 0.4fF
* g2_3: 3.2 fF to dl_3, 0.01 fF to ifb
C14 g2_3 dl_3 3.2e-15
C15 g2_3 ifb 1e-17
* a net to itself counts for nothing
C16 g2_3 g2_3 1e-12
.ends small
