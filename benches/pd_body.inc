* ---------------------------------------------------------------------------------------------
* pd_body.inc: power-down current into vdd and iref
* ---------------------------------------------------------------------------------------------
* Averaged over a transient, so a failed operating point cannot pass as sleep
.csparam vdd={vdd}
.include benches/bench_iref.inc
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
Ven ens 0 0
Ren ens pin_en 1k
Vrf rfs 0 0
Rrf rfs pin_rf 50
Vlo los 0 0
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.save i(vcomp) i(vam_vdd) i(vam_iref) v(pin_iref)
.option method=gear
.tran 1n 2u
.control
* Mirror compliance, printed only: asleep, the pin is cut and rises to the mirror's supply
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
run
meas tran i_vdd_a avg i(vam_vdd) from=1.8u to=2u
meas tran i_iref_a avg i(vam_iref) from=1.8u to=2u
meas tran iref_pin_v avg v(pin_iref) from=1.8u to=2u
let i_vdd_ua = i_vdd_a * 1e6
let i_iref_ua = i_iref_a * 1e6
let i_pd_ua = i_vdd_ua + i_iref_ua
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_iref_ua = $&i_iref_ua"
if i_vdd_ua < -0.1
  echo "pd: current delivered into vdd is negative: the run gives no figure"
  quit 1
end
if i_iref_ua < -0.1
  echo "pd: current delivered into iref is negative: the run gives no figure"
  quit 1
end
echo "i_pd_ua = $&i_pd_ua"
.endc
