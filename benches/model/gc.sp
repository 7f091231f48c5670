* gc: the core's conversion into a short at the IF (model block bench; run by py/modelbench.py)
* The whole mixer with cg's sources and record (benches/cg_body.inc: RF from 50 ohm at prf_dbm,
* LO 4 dBm from 50 ohm, f_LO = frf - 650 MHz, 10 ns settle, 20 ns coherent record), with the IF
* node ifn (the core's dl_1) shorted at the IF alone by a series L-C tuned to 650 MHz through a
* zero-volt ammeter: the DC operating point is unchanged, and the LO and RF that the cells put
* on ifn keep their swing there (20 nH is 800 ohm at 6.35 GHz against the node's 21 ohm; a plain
* 1 nF short took that swing away from the cells' drains, see doc/design-notes.md). The current
* into the short is the cells' IF current (py/modelbench.py adds what the node draws of the small
* IF voltage left on it). The same record gives the LO current that leaks into ifn, the RF and LO
* voltages at the pins and at the cells' gates (g1_k, g2_k), the supply current with the LO on,
* and the IF node's admittance under the LO (two small tones beside the IF). It writes
* gc_wave.txt (linearized at 2.5 ps, as cg's record) for py/modelbench.py.
.include ip/jeldix.sp
.include benches/cg_body.inc

Vam_if xdut.dl_1 ifsh 0
* the pumped node: two 1 mV tones at 600 and 700 MHz (bins 12 and 14, either side of the IF) in
* series with the short set ifn's voltage there; the current they draw, against the node's
* admittance at rest (benches/model/ac.sp), gives the cells' output admittance under the LO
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
