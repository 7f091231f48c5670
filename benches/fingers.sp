* fingers: M1's gate as one 20-finger device against 20 single fingers, by .ac at 7 GHz
* ---------------------------------------------------------------------------------------------
* fingers.sp: one 20-finger M1 against 20 single fingers
* ---------------------------------------------------------------------------------------------
Vd d 0 dc 0.13
Vgmerged gmerged 0 dc 0.72 ac 1
Vgfingers gfingers 0 dc 0.72 ac 1
XMmerged d gmerged 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
XMfingers d gfingers 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=20 rfmode=1

.include benches/fingers_body.inc
.end
