* ---------------------------------------------------------------------------------------------
* cg_body.inc: the conversion-gain run
* ---------------------------------------------------------------------------------------------
* A deck may set frf or prf_dbm again after this file (the last .param wins)
.param frf=7e9
.param fif=650e6
.param flo={frf-fif}
.param prf_dbm=-30
.param plo_dbm=4
* open-circuit peak of a 50 ohm source, 2 sqrt(2 * 50 * P)
.param vrf={2*sqrt(100*1e-3*10**(prf_dbm/10))}
.param vlo={2*sqrt(100*1e-3*10**(plo_dbm/10))}
.param t_start=10n
.param t_stop=30n
.csparam frf={frf}
.csparam flo={flo}
.csparam prf_dbm={prf_dbm}
.csparam t_start={t_start}
.csparam t_stop={t_stop}
.csparam vdd={vdd}

.include benches/bench_iref.inc

* supply, ammeter into the pin
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
* reference mirror, ammeter into the pin
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
* mirror copy for its compliance
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
* enable high
Ven ens 0 {vdd}
Ren ens pin_en 1k
* RF and LO from 50 ohm
Brf rfs 0 v = {vrf} * min(time / 1n, 1) * sin(2 * pi * {frf} * time)
Rrf rfs pin_rf 50
Blo los 0 v = {vlo} * min(time / 1n, 1) * sin(2 * pi * {flo} * time)
Rlo los pin_lo 50
* IF load
Rload pin_ifout 0 50

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix

.save v(pin_ifout) v(pin_vdd) i(vam_vdd) v(pin_iref) i(vam_iref) i(vcomp)
* Trapezoidal, so no numerical damping hides an oscillation from the off-grid guard. Steps stay
* at 2.5 ps because 5 ps stopped at ss_cold, 8.5 GHz with 'timestep too small'
.option method=trap reltol=1e-3
.tran 2.5p 30n 0 2.5p

.control
* mirror compliance, 2 % short of 50 uA
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set v_comp = $&iref_compliance_v
run
* record for py/ifpower.py
linearize v(pin_ifout) v(pin_vdd) i(vam_vdd) v(pin_iref) i(vam_iref)
set wr_singlescale
set wr_vecnames
wrdata cg_wave.txt v(pin_ifout) v(pin_vdd) i(vam_vdd) v(pin_iref) i(vam_iref)
echo "frf = $&frf" > cg_meta.txt
echo "flo = $&flo" >> cg_meta.txt
echo "t_start = $&t_start" >> cg_meta.txt
echo "t_stop = $&t_stop" >> cg_meta.txt
echo "rload = 50" >> cg_meta.txt
echo "prf_dbm = $&prf_dbm" >> cg_meta.txt
setplot tran1
meas tran iref_pin_v avg v(pin_iref) from=$&t_start to=$&t_stop
meas tran iref_a avg i(vam_iref) from=$&t_start to=$&t_stop
let iref_ua = iref_a * 1e6
echo "iref_pin_v = $&iref_pin_v"
echo "iref_compliance_v = $v_comp"
echo "iref_ua = $&iref_ua"
if iref_pin_v > $v_comp
  echo "cg: the iref pin is above the bench mirror's compliance"
  quit 1
end
.endc
