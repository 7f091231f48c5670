xcg: XCG alone, gate capacitance at 650 MHz with enbb at 1.2 V
* ---------------------------------------------------------------------------------------------
* xcg.sp: enbb capacitor's gate capacitance in inversion
* ---------------------------------------------------------------------------------------------

* the kit's models: make xcg puts each section in place of mos_tt
.lib cornerMOSlv.lib mos_tt

* ip/ifbuf.sp XCG, gate driven, source, drain and bulk at vss
Vg   enbb  0     dc 1.2 ac 1
XCG  0     enbb  0  0  sg13_lv_nmos w=160u l=1u ng=80

.control
set num_threads=1
ac lin 1 650e6 650e6
let cgg = -imag(i(Vg))/(2*pi*650e6)*1e12
set s_cgg = $&cgg
echo "xcg_pf = $s_cgg"
.endc
.end
