* ifnode: impedance of the IF node (ifn = cell 1's end of the drain line, xdut.dl_1) by .ac
* ---------------------------------------------------------------------------------------------
* ifnode.sp: impedance of the IF node
* ---------------------------------------------------------------------------------------------
* 1 A AC into ifn reads Z_IF as volts
.csparam vdd={vdd}
.include ip/jeldix.sp
* schematic blocks, for the core's own configuration
.include ip/leads.sp
.include ip/lines.sp
.include ip/bias.sp
.include ip/ifbuf.sp
.include benches/bench_iref.inc
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Ven ens 0 {vdd}
Ren ens pin_en 1k
Vrf rfs 0 0
Rrf rfs pin_rf 50
Vlo los 0 0
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
Iin 0 xdut.dl_1 dc 0 ac 1
.control
ac lin 951 0.1e9 2.0e9
let z = mag(v(xdut.dl_1))
meas ac zif_650m_ohm find z at=650e6
meas ac zif_peak_ohm max z
meas ac zif_peak_hz max_at z
let z3 = zif_peak_ohm / sqrt(2)
meas ac f_lo3db_hz when z=$&z3 rise=1
meas ac f_hi3db_hz when z=$&z3 fall=last
let zif_peak_mhz = zif_peak_hz / 1e6
let f_lo3db_mhz = f_lo3db_hz / 1e6
let f_hi3db_mhz = f_hi3db_hz / 1e6
let q_loaded = zif_peak_hz / (f_hi3db_hz - f_lo3db_hz)
echo "zif_peak_mhz = $&zif_peak_mhz"
echo "f_lo3db_mhz = $&f_lo3db_mhz"
echo "f_hi3db_mhz = $&f_hi3db_mhz"
echo "q_loaded = $&q_loaded"
set wr_singlescale
set wr_vecnames
wrdata ifnode.txt z
.endc
.end
