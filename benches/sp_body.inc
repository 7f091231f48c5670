* ---------------------------------------------------------------------------------------------
* sp_body.inc: return loss and LO-to-RF isolation by .ac
* ---------------------------------------------------------------------------------------------
.csparam vdd={vdd}

.include benches/bench_iref.inc

* supply and reference
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
Ven ens 0 {vdd}
Ren ens pin_en 1k

* 50 ohm ports
Vrf rfs 0 dc 0 ac 1
Rrf rfs pin_rf 50
Vlo los 0 dc 0 ac 0
Rlo los pin_lo 50
Rload pin_ifout 0 50

.control
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set v_comp = $&iref_compliance_v
op
let iref_pin_v = v(pin_iref)
let iref_ua = i(vam_iref) * 1e6
set v_pin = $&iref_pin_v
set i_ua = $&iref_ua
* return loss, S11 = 2 v(pin_rf) - 1
ac lin 316 5.35e9 8.5e9
let rl = -db(2 * v(pin_rf) - 1)
meas ac rl_rf_db min rl from=6.0e9 to=8.5e9
set wr_singlescale
set wr_vecnames
wrdata sp_s11.txt rl
* LO-to-RF isolation, S(rf, lo) = 2 v(pin_rf)
alter vrf ac = 0
alter vlo ac = 1
ac lin 316 5.35e9 8.5e9
let iso = -db(2 * v(pin_rf))
meas ac iso_lo_rf_db min iso from=5.35e9 to=7.85e9
wrdata sp_iso.txt iso
echo "iref_pin_v = $v_pin"
echo "iref_compliance_v = $v_comp"
echo "iref_ua = $i_ua"
if $v_pin > $v_comp
  echo "sp: the iref pin is above the bench mirror's compliance"
  quit 1
end
.endc
