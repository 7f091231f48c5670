* ---------------------------------------------------------------------------------------------
* wake_body.inc: the wake-up measurement
* ---------------------------------------------------------------------------------------------
* Settled is a separate .op with en high, never the end of the same run
.param iref_set=50u
.csparam vdd={vdd}
.include benches/bench_iref.inc
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref iset={iref_set}
Vam_iref irefm pin_iref 0
Xirefc irefc vrsup bench_iref iset=50u
Vcomp irefc 0 0
Ven ens 0 dc {vdd} pulse(0 {vdd} 100n 100p 100p 10u 20u)
Ren ens pin_en 1k
Vrf rfs 0 0
Rrf rfs pin_rf 50
Vlo los 0 0
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.save i(vcomp) i(vam_vdd) i(vam_iref) v(pin_iref) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3)
+ v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3)
.option method=gear
.tran 0.1n 3u
.control
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set i_nom = 50e-6
set v_comp = $&iref_compliance_v
* settled point
op
let iref_ua = i(vam_iref) * 1e6
let iref_pin_v = v(pin_iref)
echo "iref_pin_v = $&iref_pin_v"
echo "iref_compliance_v = $v_comp"
echo "iref_ua = $&iref_ua"
if abs(i(vam_iref) - $i_nom) > 0.05 * $i_nom
  echo "wake: the reference pin does not take the bench current at the settled point (starved bias)"
  quit 1
end
if v(pin_iref) > $v_comp
  echo "wake: the iref pin is above the bench mirror's compliance"
  quit 1
end
let s1 = i(vam_vdd)
let s2 = v(xdut.g1_1)
let s3 = v(xdut.g1_2)
let s4 = v(xdut.g1_3)
let s5 = v(xdut.g2_1)
let s6 = v(xdut.g2_2)
let s7 = v(xdut.g2_3)
set s1 = $&s1
set s2 = $&s2
set s3 = $&s3
set s4 = $&s4
set s5 = $&s5
set s6 = $&s6
set s7 = $&s7
let s1_ma = s1 * 1e3
echo "settled_ivdd_ma = $&s1_ma"
run
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt i(vam_vdd) v(xdut.g1_1) v(xdut.g1_2) v(xdut.g1_3) v(xdut.g2_1) v(xdut.g2_2) v(xdut.g2_3)
let late = time ge 2.8u
let sig = i(vam_vdd)
let s = $s1
let tl1 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv1 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g1_1)
let s = $s2
let tl2 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv2 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g1_2)
let s = $s3
let tl3 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv3 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g1_3)
let s = $s4
let tl4 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv4 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g2_1)
let s = $s5
let tl5 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv5 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g2_2)
let s = $s6
let tl6 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv6 = vecmax(abs(sig - s) * late) / abs(s)
let sig = v(xdut.g2_3)
let s = $s7
let tl7 = vecmax(time * (abs(sig - s) gt 0.02 * abs(s)))
let dv7 = vecmax(abs(sig - s) * late) / abs(s)
* largest of the seven
let tg1 = tl2
let tg1 = (tl3 gt tg1) * tl3 + (tl3 le tg1) * tg1
let tg1 = (tl4 gt tg1) * tl4 + (tl4 le tg1) * tg1
let tg2 = tl5
let tg2 = (tl6 gt tg2) * tl6 + (tl6 le tg2) * tg2
let tg2 = (tl7 gt tg2) * tl7 + (tl7 le tg2) * tg2
let tl = tl1
let tl = (tg1 gt tl) * tg1 + (tg1 le tl) * tl
let tl = (tg2 gt tl) * tg2 + (tg2 le tl) * tl
let dev = dv1
let dev = (dv2 gt dev) * dv2 + (dv2 le dev) * dev
let dev = (dv3 gt dev) * dv3 + (dv3 le dev) * dev
let dev = (dv4 gt dev) * dv4 + (dv4 le dev) * dev
let dev = (dv5 gt dev) * dv5 + (dv5 le dev) * dev
let dev = (dv6 gt dev) * dv6 + (dv6 le dev) * dev
let dev = (dv7 gt dev) * dv7 + (dv7 le dev) * dev
let t_i = (tl1 - 100n) * 1e9
let t_g1 = (tg1 - 100n) * 1e9
let t_g2 = (tg2 - 100n) * 1e9
echo "t_wake_ivdd_ns = $&t_i"
echo "t_wake_g1_ns = $&t_g1"
echo "t_wake_g2_ns = $&t_g2"
let dev_pct = dev * 100
echo "late_dev_pct = $&dev_pct"
if dev > 0.002
  echo "wake: a signal is not within 0.2 % of the settled point over the last 200 ns"
  quit 1
end
let t_wake = (tl - 100n) * 1e9
echo "t_wake_ns = $&t_wake"
.endc
