* stab: stability of the inductive positive feedback (post: py/ringdown.py)
* ---------------------------------------------------------------------------------------------
* stab.sp: ring-down of the feedback after a kick
* ---------------------------------------------------------------------------------------------
* Four copies share each time step, so a kicked copy minus copy 0 is the kick alone
.param flo=6.35e9
.param plo_dbm=4
.param vlo={2*sqrt(100*1e-3*10**(plo_dbm/10))}
.param lo_on=0
.param t_kick=3n
.csparam t_kick={t_kick}
.csparam vdd={vdd}

.include ip/jeldix.sp
.include benches/bench_iref.inc

* shared sources
Vsup vsup 0 {vdd}
Vrsup vrsup 0 {vdd}
Ven ens 0 {vdd}
* mirror copy for its compliance
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
Blo los 0 v = {lo_on * vlo} * min(time / 1n, 1) * sin(2 * pi * {flo} * time)

Vam_vdd0 vsup pin_vdd0 0
Xiref0 irefm0 vrsup bench_iref
Vam_iref0 irefm0 pin_iref0 0
Ren0 ens pin_en0 1k
Rrf0 pin_rf0 0 50
Rlo0 los pin_lo0 50
Rload0 pin_ifout0 0 50
Xd0 pin_rf0 pin_lo0 pin_ifout0 pin_en0 pin_iref0 pin_vdd0 0 jeldix

Vam_vdd1 vsup pin_vdd1 0
Xiref1 irefm1 vrsup bench_iref
Vam_iref1 irefm1 pin_iref1 0
Ren1 ens pin_en1 1k
Rrf1 pin_rf1 0 50
Rlo1 los pin_lo1 50
Rload1 pin_ifout1 0 50
Xd1 pin_rf1 pin_lo1 pin_ifout1 pin_en1 pin_iref1 pin_vdd1 0 jeldix

Vam_vdd2 vsup pin_vdd2 0
Xiref2 irefm2 vrsup bench_iref
Vam_iref2 irefm2 pin_iref2 0
Ren2 ens pin_en2 1k
Rrf2 pin_rf2 0 50
Rlo2 los pin_lo2 50
Rload2 pin_ifout2 0 50
Xd2 pin_rf2 pin_lo2 pin_ifout2 pin_en2 pin_iref2 pin_vdd2 0 jeldix

Vam_vdd3 vsup pin_vdd3 0
Xiref3 irefm3 vrsup bench_iref
Vam_iref3 irefm3 pin_iref3 0
Ren3 ens pin_en3 1k
Rrf3 pin_rf3 0 50
Rlo3 los pin_lo3 50
Rload3 pin_ifout3 0 50
Xd3 pin_rf3 pin_lo3 pin_ifout3 pin_en3 pin_iref3 pin_vdd3 0 jeldix

* kicks, copy 0's of zero height
Ik0 0 xd0.d1_1 pulse(0 0 {t_kick} 1p 1p 20p 1)
Ik1 0 xd1.d1_1 pulse(0 1m {t_kick} 1p 1p 20p 1)
Ik2 0 xd2.d1_2 pulse(0 1m {t_kick} 1p 1p 20p 1)
Ik3 0 xd3.d1_3 pulse(0 1m {t_kick} 1p 1p 20p 1)

.option method=trap reltol=1e-4
.save i(vcomp) v(pin_iref0) v(xd0.d1_1) v(xd0.d1_2) v(xd0.d1_3) v(xd1.d1_1) v(xd1.d1_2) v(xd1.d1_3)
+ v(xd2.d1_1) v(xd2.d1_2) v(xd2.d1_3) v(xd3.d1_1) v(xd3.d1_2) v(xd3.d1_3)
.tran 2p 18.5n 0 2p

.control
set wr_singlescale
set wr_vecnames
echo "t_kick = $&t_kick" > stab_meta.txt
* mirror compliance, 2 % short of 50 uA
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set v_comp = $&iref_compliance_v
op
let iref_pin_v = v(pin_iref0)
echo "iref_pin_v = $&iref_pin_v"
echo "iref_compliance_v = $v_comp"
if iref_pin_v > $v_comp
  echo "stab: the iref pin is above the bench mirror's compliance"
  quit 1
end
* DC bias (lo = 0), then the LO on (lo = 1)
foreach lo 0 1
  alterparam lo_on = $lo
  reset
  run
  linearize
  foreach k 0 1 2 3
    let d1_1 = v(xd{$k}.d1_1)
    let d1_2 = v(xd{$k}.d1_2)
    let d1_3 = v(xd{$k}.d1_3)
    set fn = stab_{$lo}_{$k}.txt
    wrdata $fn d1_1 d1_2 d1_3
  end
  destroy all
end
.endc
.end
