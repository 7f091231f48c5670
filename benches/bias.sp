bias: rest current that jeldix_bias sets in one mixer cell
* ---------------------------------------------------------------------------------------------
* bias.sp: the bias block alone, loaded by one cell
* ---------------------------------------------------------------------------------------------
* The cell's joint is one node here, as Lp2 is at DC. Its drain sits at the drain line's rest
* voltage, 1.045 V at tt (dl_1 to dl_3 of the whole mixer, schematic .op of benches/rest.sp's
* circuit): the choke and R_IF drop 0.155 V from vdd at 4.6 mA.
.csparam vdd={vdd}
.param vd2={vdd - 0.155}
.include ip/cell.sp
.include benches/bench_iref.inc

* supplies
Vsup   vsup   0       {vdd}
Vam    vsup   pin_vdd 0
Vrsup  vrsup  0       {vdd}
Ven    ens    0       {vdd}
Ren    ens    pin_en  1k
Vd2    d2s    0       {vd2}
Vam_d2 d2s    d2      0

* reference from a mirror with real compliance
Xiref  irefm  vrsup   bench_iref
Vam_iref irefm pin_iref 0

Xdut  pin_iref pin_en vgg1 vgg2 vbuf vbg pin_vdd 0 jeldix_bias
Xcell vgg1 joint joint vgg2 d2 0 jeldix_cell

.control
op
let icell_ma = i(vam_d2) * 1e3
let vgg1_v = v(vgg1)
let vgg2_v = v(vgg2)
let joint_v = v(joint)
let iref_pin_v = v(pin_iref)
let iref_ua = i(vam_iref) * 1e6
let ibias_ma = i(vam) * 1e3
echo "icell_ma = $&icell_ma"
echo "vgg1_v = $&vgg1_v"
echo "vgg2_v = $&vgg2_v"
echo "joint_v = $&joint_v"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_ua = $&iref_ua"
echo "ibias_ma = $&ibias_ma"
.endc
.end
