* rest: rest currents of Jeldix's three cells, for the replica bias's spread under mismatch
* ---------------------------------------------------------------------------------------------
* rest.sp: rest currents of the three cells
* ---------------------------------------------------------------------------------------------
* Instanced in cg's and sp's order, so sample k draws the same mismatch in each
.param icell_set=1.5m
.csparam icell_set={icell_set}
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
Vrf rfs 0 0
Rrf rfs pin_rf 50
Vlo los 0 0
Rlo los pin_lo 50
Rload pin_ifout 0 50

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix

.control
dc vcomp 0 $&vdd 0.005
let i_comp_lim = 0.98 * 50e-6
meas dc iref_compliance_v when i(vcomp)=$&i_comp_lim fall=1
set v_comp = $&iref_compliance_v
op
* Lp2's branch current runs d1 to s2, against the cell's current
let icell_1_ma = -1e3 * i(l.xdut.xlines.xlp2_1.l1)
let icell_2_ma = -1e3 * i(l.xdut.xlines.xlp2_2.l1)
let icell_3_ma = -1e3 * i(l.xdut.xlines.xlp2_3.l1)
let icell_mean_ma = (icell_1_ma + icell_2_ma + icell_3_ma) / 3
let i_set_ma = $&icell_set * 1e3
let icell_1_dev_pct = 100 * (icell_1_ma / i_set_ma - 1)
let icell_2_dev_pct = 100 * (icell_2_ma / i_set_ma - 1)
let icell_3_dev_pct = 100 * (icell_3_ma / i_set_ma - 1)
let icell_mean_dev_pct = 100 * (icell_mean_ma / i_set_ma - 1)
let icell_max_ma = max(max(icell_1_ma, icell_2_ma), icell_3_ma)
let icell_min_ma = min(min(icell_1_ma, icell_2_ma), icell_3_ma)
let icell_split_pct = 100 * (icell_max_ma - icell_min_ma) / i_set_ma
let vgg1_v = v(xdut.vgg1)
let vgg2_v = v(xdut.vgg2)
let iref_pin_v = v(pin_iref)
let iref_ua = i(vam_iref) * 1e6
echo "icell_1_ma = $&icell_1_ma"
echo "icell_2_ma = $&icell_2_ma"
echo "icell_3_ma = $&icell_3_ma"
echo "icell_mean_ma = $&icell_mean_ma"
echo "icell_1_dev_pct = $&icell_1_dev_pct"
echo "icell_2_dev_pct = $&icell_2_dev_pct"
echo "icell_3_dev_pct = $&icell_3_dev_pct"
echo "icell_mean_dev_pct = $&icell_mean_dev_pct"
echo "icell_split_pct = $&icell_split_pct"
echo "vgg1_v = $&vgg1_v"
echo "vgg2_v = $&vgg2_v"
echo "iref_pin_v = $&iref_pin_v"
echo "iref_compliance_v = $v_comp"
echo "iref_ua = $&iref_ua"
if iref_pin_v > $v_comp
  echo "rest: the iref pin is above the bench mirror's compliance"
  quit 1
end
.endc
.end
