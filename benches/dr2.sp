* dr2: LO-to-RF isolation with the gate lines as real 60-degree sections against lumped ones
* The design review's DR-2 case: LO leaks to the RF port through each M1's triode Cgd, and the gate
* lines are real artificial lines so that the three cells' leaks return with spread phases and
* partly cancel. Four copies of the whole mixer run side by side, identical but for the gate lines
* (jeldix_lines' lg and ll) and the line-tap capacitors (jeldix_core's wtg and wtl):
*   copy 1  real:         lg = ll = 1.2 nH, taps 12 / 11 um square (the design)
*   copy 2  lumped:       lg = ll = 60 pH (1.2 nH / 20: a few degrees a section), taps kept
*   copy 3  lumped_notap: lg = ll = 60 pH, taps at the kit's least MIM (1.14 um square, MIM.a:
*                         about 2 fF against 0.22 / 0.18 pF), i.e. the three gates side by side
*   copy 4  real_notap:   lg = ll = 1.2 nH, least taps (a 120 ohm line, not the design's 50 ohm)
* The bench is sp's (benches/sp.sp): 50 ohm ports, the LO port at DC bias with no LO signal, en
* high through 1 kohm, iref from the bench mirror, IF into 50 ohm. Two .ac runs, 5.35-8.5 GHz:
* RF sources on (S11), then LO sources on with the RF ports terminated (S(rf, lo)). Prints, for
* each copy NAME: iso_NAME_db (worst 5.35-7.85 GHz), iso7_NAME_db (at 7 GHz), rl_NAME_db (worst
* 6.0-8.5 GHz); and the cancellation by the lines' phase spread, real against lumped with the
* same taps: cancel_edge_db (worst over the band) and cancel_7g_db (at 7 GHz).
*   signoff sim signoff/jeldix.toml dr2 --corner tt --schematic   (make dr2)
* It runs on the schematic core: the deck sets the tap sizes through jeldix_core's parameters,
* which an extracted core does not have. The leads of the top level (ip/leads.sp) are left out:
* a 0.15 nH lead on a tap outweighs a lumped copy's 60 pH section, so the comparison would no
* longer be between lines and lumped sections.
.csparam vdd={vdd}
.include benches/bench_iref.inc

* the top level of ip/jeldix.sp, with the gate-line inductance and tap sizes brought out
.subckt dr2_mixer rf lo ifout en iref vdd vss lg=1.2n wtg=12u wtl=11u
Xcore rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss jeldix_core
+ wtg={wtg} wtl={wtl}
Xlines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd vss jeldix_lines lg={lg} ll={lg}
Xbias iref en vgg1 vgg2 vbuf vbg vdd vss jeldix_bias
Xbuf ifb vbuf en ifout vdd vss jeldix_ifbuf
.ends dr2_mixer

* one copy: its own 50 ohm ports, en resistor, IF load and bench mirror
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
* RF ports driven: return loss of each copy
ac lin 316 5.35e9 8.5e9
let rl1 = -db(2 * v(x1.pin_rf) - 1)
let rl2 = -db(2 * v(x2.pin_rf) - 1)
let rl3 = -db(2 * v(x3.pin_rf) - 1)
let rl4 = -db(2 * v(x4.pin_rf) - 1)
meas ac rl_real_db min rl1 from=6.0e9 to=8.5e9
meas ac rl_lumped_db min rl2 from=6.0e9 to=8.5e9
meas ac rl_lumped_notap_db min rl3 from=6.0e9 to=8.5e9
meas ac rl_real_notap_db min rl4 from=6.0e9 to=8.5e9
* LO ports driven, RF ports terminated: LO-to-RF transmission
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
