* ---------------------------------------------------------------------------------------------
* bench_iref.inc: the bench's 50 uA PMOS reference
* ---------------------------------------------------------------------------------------------
* A mirror on its own supply, so the iref pin meets real compliance
.subckt bench_iref out vsup iset=50u
Iset d 0 {iset}
XP1 d d vsup vsup sg13_lv_pmos w=40u l=1u ng=8
XP2 out d vsup vsup sg13_lv_pmos w=40u l=1u ng=8
.ends bench_iref
