* ac: small-signal figures of the mixer at its operating point (model block bench)
* ---------------------------------------------------------------------------------------------
* ac.sp: small-signal figures at the operating point
* ---------------------------------------------------------------------------------------------
.csparam vdd={vdd}
.include ip/jeldix.sp
.include benches/bench_iref.inc
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Ven ens 0 {vdd}
Ren ens pin_en 1k
Vrf rfs 0 dc 0 ac 1
Rrf rfs pin_rf 50
Vlo los 0 dc 0 ac 0
Rlo los pin_lo 50
Rload pin_ifout 0 50
Iif 0 xdut.dl_1 dc 0 ac 0
Iout 0 pin_ifout dc 0 ac 0
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.control
set wr_singlescale
set wr_vecnames
op
let i_on_ma = i(vam_vdd) * 1e3
let iref_pin_v = v(pin_iref)
let iref_ua = i(vam_iref) * 1e6
echo "i_on_ma = $&i_on_ma"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_ua = $&iref_ua"
ac lin 64 5.35e9 8.5e9
wrdata ac_rf.txt v(pin_rf)
alter vrf ac = 0
alter vlo ac = 1
ac lin 64 5.35e9 8.5e9
wrdata ac_lo.txt v(pin_lo) v(pin_rf)
alter vlo ac = 0
alter iif ac = 1
ac dec 100 0.1e9 8.5e9
wrdata ac_if.txt v(xdut.dl_1) v(pin_ifout)
alter iif ac = 0
alter iout ac = 1
ac dec 100 0.1e9 8.5e9
wrdata ac_out.txt v(pin_ifout)
.endc
.end
