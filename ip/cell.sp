* ---------------------------------------------------------------------------------------------
* cell.sp: one cascode drain-mixer cell
* ---------------------------------------------------------------------------------------------
.subckt jeldix_cell g1 d1 s2 g2 d2 vss

* M1, RF in: 40 um sets the triode gain; wider leaks more LO back through its Cgd to the RF port
XM1 d1 g1 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1

* M2, LO in: M1's finger, so both carry one joint current; its 60 fF gate with Lp1 lifts the LO
* swing at g2
XM2 d2 g2 s2 vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
.ends jeldix_cell
