* ind_q10: the inductor model's known answers, by a short .ac. A 1 nH and a 45 nH ind_q10.
* The series branch, driven from a 1 V AC source at a with b held at 0 V by an ammeter, so the
* shunt capacitance at either end carries none of the measured current: Z = 1 / i(Vb) gives
* Q = Im(Z) / Re(Z) = 10.0 at 7 GHz and Re(Z) at 1 kHz = the metal's R_dc, 1.0 ohm per nH.
* The shunt capacitance, both ends tied and driven together at 1 GHz (the series branch then
* carries nothing): each end's C_end is half the capacitance seen, 18.95 fF at 1 nH and 170.5 fF
* at 45 nH at tt from the spiral geometry in ip/lines.sp. Run by tests/test_benches.py through
* the sign-off tool at tt.
Va a 0 dc 0 ac 1
Xa a a0 0 ind_q10 l=1n
Vam_a a0 0 0
Vb b 0 dc 0 ac 1
Xb b b0 0 ind_q10 l=45n
Vam_b b0 0 0
Vc c 0 dc 0 ac 1
Xc c c 0 ind_q10 l=1n
Vd d 0 dc 0 ac 1
Xd d d 0 ind_q10 l=45n
.control
ac lin 1 7e9 7e9
let za = 1 / i(vam_a)
let zb = 1 / i(vam_b)
let q_1n_7g = imag(za) / real(za)
let q_45n_7g = imag(zb) / real(zb)
echo "q_1n_7g = $&q_1n_7g"
echo "q_45n_7g = $&q_45n_7g"
ac lin 1 1e3 1e3
let za = 1 / i(vam_a)
let zb = 1 / i(vam_b)
let rdc_1n_ohm = real(za)
let rdc_45n_ohm = real(zb)
echo "rdc_1n_ohm = $&rdc_1n_ohm"
echo "rdc_45n_ohm = $&rdc_45n_ohm"
ac lin 1 1e9 1e9
let cend_1n_ff = -imag(i(vc)) / (2 * pi * 1e9) / 2 * 1e15
let cend_45n_ff = -imag(i(vd)) / (2 * pi * 1e9) / 2 * 1e15
echo "cend_1n_ff = $&cend_1n_ff"
echo "cend_45n_ff = $&cend_45n_ff"
.endc
.end
