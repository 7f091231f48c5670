* dr2: LO-to-RF isolation with the gate lines as real 60-degree sections against lumped ones
* ---------------------------------------------------------------------------------------------
* dr2.sp: gate lines against lumped sections
* ---------------------------------------------------------------------------------------------
* Schematic core only: the deck sets the tap sizes, which an extracted core has fixed
.csparam vdd={vdd}
.include benches/bench_iref.inc

* top level without leads, line and taps as parameters
.subckt dr2_mixer rf lo ifout en iref vdd vss lg=1.2n wtg=12u wtl=11u
Xcore rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss jeldix_core
+ wtg={wtg} wtl={wtl}
Xlines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd vss jeldix_lines lg={lg} ll={lg}
Xbias iref en vgg1 vgg2 vbuf vbg vdd vss jeldix_bias
Xbuf ifb vbuf en ifout vdd vss jeldix_ifbuf
.ends dr2_mixer

* one copy with its own ports and mirror
.subckt dr2_copy vsup vrsup ens rfs los lg=1.2n wtg=12u wtl=11u
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Ren ens pin_en 1k
Rrf rfs pin_rf 50
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xm pin_rf pin_lo pin_ifout pin_en pin_iref vsup 0 dr2_mixer lg={lg} wtg={wtg} wtl={wtl}
.ends dr2_copy

Vsup vsup 0 {vdd}
Vrsup vrsup 0 {vdd}
Ven ens 0 {vdd}
Xirefc irefc vrsup bench_iref
Vcomp irefc 0 0
Vrf1 rfs1 0 dc 0 ac 1
Vlo1 los1 0 dc 0 ac 0
Vrf2 rfs2 0 dc 0 ac 1
Vlo2 los2 0 dc 0 ac 0
Vrf3 rfs3 0 dc 0 ac 1
Vlo3 los3 0 dc 0 ac 0
Vrf4 rfs4 0 dc 0 ac 1
Vlo4 los4 0 dc 0 ac 0
X1 vsup vrsup ens rfs1 los1 dr2_copy lg=1.2n wtg=12u wtl=11u
X2 vsup vrsup ens rfs2 los2 dr2_copy lg=60p wtg=12u wtl=11u
X3 vsup vrsup ens rfs3 los3 dr2_copy lg=60p wtg=1.14u wtl=1.14u
X4 vsup vrsup ens rfs4 los4 dr2_copy lg=1.2n wtg=1.14u wtl=1.14u

.control
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set v_comp = $&iref_compliance_v
op
let iref_pin_v = v(x1.pin_iref)
let iref_ua = i(v.x1.vam_iref) * 1e6
set v_pin = $&iref_pin_v
set i_ua = $&iref_ua
* return loss
ac lin 316 5.35e9 8.5e9
let rl1 = -db(2 * v(x1.pin_rf) - 1)
let rl2 = -db(2 * v(x2.pin_rf) - 1)
let rl3 = -db(2 * v(x3.pin_rf) - 1)
let rl4 = -db(2 * v(x4.pin_rf) - 1)
meas ac rl_real_db min rl1 from=6.0e9 to=8.5e9
meas ac rl_lumped_db min rl2 from=6.0e9 to=8.5e9
meas ac rl_lumped_notap_db min rl3 from=6.0e9 to=8.5e9
meas ac rl_real_notap_db min rl4 from=6.0e9 to=8.5e9
* LO-to-RF isolation
alter vrf1 ac = 0
alter vrf2 ac = 0
alter vrf3 ac = 0
alter vrf4 ac = 0
alter vlo1 ac = 1
alter vlo2 ac = 1
alter vlo3 ac = 1
alter vlo4 ac = 1
ac lin 316 5.35e9 8.5e9
let iso1 = -db(2 * v(x1.pin_rf))
let iso2 = -db(2 * v(x2.pin_rf))
let iso3 = -db(2 * v(x3.pin_rf))
let iso4 = -db(2 * v(x4.pin_rf))
meas ac iso_real_db min iso1 from=5.35e9 to=7.85e9
meas ac iso_lumped_db min iso2 from=5.35e9 to=7.85e9
meas ac iso_lumped_notap_db min iso3 from=5.35e9 to=7.85e9
meas ac iso_real_notap_db min iso4 from=5.35e9 to=7.85e9
meas ac iso7_real_db find iso1 at=7e9
meas ac iso7_lumped_db find iso2 at=7e9
meas ac iso7_lumped_notap_db find iso3 at=7e9
meas ac iso7_real_notap_db find iso4 at=7e9
let cancel_edge_db = iso_real_db - iso_lumped_db
let cancel_7g_db = iso7_real_db - iso7_lumped_db
echo "cancel_edge_db = $&cancel_edge_db"
echo "cancel_7g_db = $&cancel_7g_db"
echo "iref_pin_v = $v_pin"
echo "iref_compliance_v = $v_comp"
echo "iref_ua = $i_ua"
if $v_pin > $v_comp
  echo "dr2: the iref pin is above the bench mirror's compliance"
  quit 1
end
.endc
.end
