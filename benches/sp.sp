* sp: RF return loss and LO-to-RF isolation of Jeldix by .ac, 50 ohm ports
* The LO port is at DC bias with no LO signal (its source sits at 0 V behind 50 ohm; the DC
* block inside keeps the LO line at vgg2). en high through 1 kohm, iref from the bench mirror,
* IF into 50 ohm. Each 50 ohm port is driven by a source of 1 V AC behind 50 ohm, whose incident
* wave at the pin is 0.5 V:
*   S11 (rf)    = 2 v(pin_rf) - 1   with the RF source on;  rl_rf_db = -20 log|S11|
*   S(rf, lo)   = 2 v(pin_rf)       with the LO source on;  iso_lo_rf_db = -20 log|S(rf, lo)|
* Prints rl_rf_db (worst over 6.0-8.5 GHz), iso_lo_rf_db (worst over 5.35-7.85 GHz), and the
* reference pin's voltage against the bench mirror's compliance (exits non-zero beyond it).
* Writes sp_s11.txt and sp_iso.txt (frequency, then the quantity in dB: rl = -20 log|S11| and
* iso = -20 log|S(rf, lo)| over 5.35-8.5 GHz) for the datasheet's plot (py/plot_datasheet.py).
.csparam vdd={vdd}

.include ip/jeldix.sp
.include benches/bench_iref.inc

Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
Ven ens 0 {vdd}
Ren ens pin_en 1k
Vrf rfs 0 dc 0 ac 1
Rrf rfs pin_rf 50
Vlo los 0 dc 0 ac 0
Rlo los pin_lo 50
Rload pin_ifout 0 50

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix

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
* RF port driven: return loss
ac lin 316 5.35e9 8.5e9
let rl = -db(2 * v(pin_rf) - 1)
meas ac rl_rf_db min rl from=6.0e9 to=8.5e9
set wr_singlescale
set wr_vecnames
wrdata sp_s11.txt rl
* LO port driven, RF port terminated: LO-to-RF transmission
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
.end
