* ind_q10: the inductor model's known answers, by a short .ac. A 1 nH and a 45 nH ind_q10, each
* driven by a 1 A AC current: Q = Im(Z) / Re(Z) is 10.0 at 7 GHz, and Re(Z) at 1 kHz is the metal's
* R_dc, 1.0 ohm per nH. Run by tests/test_benches.py through the sign-off tool at tt.
Ia 0 a dc 0 ac 1
Xa a 0 ind_q10 l=1n
Ib 0 b dc 0 ac 1
Xb b 0 ind_q10 l=45n
.control
ac lin 1 7e9 7e9
let q_1n_7g = imag(v(a)) / real(v(a))
let q_45n_7g = imag(v(b)) / real(v(b))
echo "q_1n_7g = $&q_1n_7g"
echo "q_45n_7g = $&q_45n_7g"
ac lin 1 1e3 1e3
let rdc_1n_ohm = real(v(a))
let rdc_45n_ohm = real(v(b))
echo "rdc_1n_ohm = $&rdc_1n_ohm"
echo "rdc_45n_ohm = $&rdc_45n_ohm"
.endc
.end
