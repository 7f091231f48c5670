* fingers: M1's gate as one 20-finger device against 20 single fingers, by .ac at 7 GHz
* M1 of jeldix_cell (sg13_lv_nmos, 20 x 2 um x 0.13 um, rfmode=1) at its rest point from the bias
* map (Vgs 0.72 V, Vds 0.13 V), drawn two ways: as the kit's 20-finger device (w=40u ng=20, as
* the merged extraction gives it), and as 20 single fingers of 2 um (w=2u ng=1 m=20, as signoff's
* finger-by-finger extraction gives it; m multiplies one finger's charges and currents, the same
* at nominal as 20 instances). Junction areas are left to the kit (as=0). A 1 V AC source at each
* gate gives its admittance Y = i / v; as a series R-C (benches/fingers_body.inc, with its
* known-answer case tests/cases/fingers_rc.sp):
*   cgg_ff  = 1 / (w Im(1/Y))  and  rg_ohm = Re(1/Y)
* Prints cgg_ff_merged, rg_ohm_merged, cgg_ff_fingers, rg_ohm_fingers and their ratios
* (cgg_ratio = fingers / merged, rg_ratio = merged / fingers).
Vd d 0 dc 0.13
Vgmerged gmerged 0 dc 0.72 ac 1
Vgfingers gfingers 0 dc 0.72 ac 1
XMmerged d gmerged 0 0 sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
XMfingers d gfingers 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=20 rfmode=1

.include benches/fingers_body.inc
.end
