* gc: the core's conversion into a short at the IF (model block bench; run by py/modelbench.py)
* ---------------------------------------------------------------------------------------------
* gc.sp: the core's conversion into a short at the IF
* ---------------------------------------------------------------------------------------------
* The short is a series L-C at 650 MHz, so the LO and RF on ifn keep their swing
.include ip/jeldix.sp
.include benches/cg_body.inc

Vam_if xdut.dl_1 ifsh 0
* 1 mV tones at 600 and 700 MHz for the output admittance under the LO
Vt1 ifsh ifsh1 dc 0 sin(0 1m 600e6)
Vt2 ifsh1 ifsh2 dc 0 sin(0 1m 700e6)
.param lsh=20n
.param csh={1/((2*3.141592653589793*650e6)**2*lsh)}
Lsh ifsh2 ifsh3 {lsh}
Csh ifsh3 0 {csh}

.save i(vam_if) v(xdut.dl_1) v(pin_rf) v(pin_lo) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3)
+ v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3)

.control
setplot tran1
linearize i(vam_if) v(xdut.dl_1) v(pin_rf) v(pin_lo) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) i(vam_vdd) v(pin_vdd)
set wr_singlescale
set wr_vecnames
wrdata gc_wave.txt i(vam_if) v(xdut.dl_1) v(pin_rf) v(pin_lo) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3) i(vam_vdd) v(pin_vdd)
.endc
.end
