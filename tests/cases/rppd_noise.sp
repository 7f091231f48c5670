* rppd_noise: known answer of the kit's poly resistor in .noise. One rppd (0.5 um x 10 um, b=0, the
* bias feeds' size, about 5.2 kohm) from node a to vss, and an ideal 1 kohm resistor from node r to
* vss, each fed by an AC current. By Nyquist the open-circuit noise density of a passive two-pole
* is 4 k T Re(Z): the deck prints, at 1 MHz and at the IF (650 MHz),
*   rppd_r_ohm / rppd_re_z_650m_ohm   Re(Z) of the rppd, from .ac
*   ref_kt_zj                         k T from the ideal resistor's noise, S_v / (4 x 1 kohm), in zJ
*   rppd_noise_ratio / _650m          the rppd's S_v against 4 (k T) Re(Z), both from this run
* and exits non-zero if the rppd gives no noise vector. Default sparse solver (KLU breaks .noise).
* Run by tests/test_benches.py through the sign-off tool at tt (25 C: k T = 4.116 zJ).
Ia 0 a dc 0 ac 1
Xr a 0 0 rppd w=0.5u l=10u b=0
Ir 0 r dc 0 ac 1
Rref r 0 1k
.control
ac lin 1 1e6 1e6
let z1 = real(v(a))
set r1 = $&z1
ac lin 1 650e6 650e6
let z2 = real(v(a))
set r2 = $&z2
noise v(r) ir lin 1 1e6 1e6
let kt = onoise_spectrum ^ 2 / (4 * 1e3)
set kt = $&kt
noise v(a) ia lin 1 1e6 1e6
let s1 = onoise_spectrum ^ 2
set s1 = $&s1
noise v(a) ia lin 1 650e6 650e6
let s2 = onoise_spectrum ^ 2
set s2 = $&s2
let rppd_r_ohm = $r1
let rppd_re_z_650m_ohm = $r2
let ref_kt_zj = $kt * 1e21
let rppd_noise_ratio = $s1 / (4 * $kt * $r1)
let rppd_noise_ratio_650m = $s2 / (4 * $kt * $r2)
echo "rppd_r_ohm = $&rppd_r_ohm"
echo "rppd_re_z_650m_ohm = $&rppd_re_z_650m_ohm"
echo "ref_kt_zj = $&ref_kt_zj"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "rppd_noise_ratio_650m = $&rppd_noise_ratio_650m"
.endc
.end
