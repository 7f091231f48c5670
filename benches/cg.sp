* cg: conversion gain and supply power of Jeldix at one RF frequency (post: py/ifpower.py)
* The run itself (sources, load, record, reference compliance) is benches/cg_body.inc, which the
* model's benches share: RF -30 dBm and LO 4 dBm from 50 ohm, LO on the low side, IF into 50 ohm,
* 10 ns settle and a 20 ns coherent record written to cg_wave.txt and cg_meta.txt; ifpower.py
* prints cg_db and p_supply_mw. This deck adds the diagnostic vds2_min_v (least drain-source
* voltage of any M2 over the record). The run exits non-zero when the reference pin runs out of
* the bench mirror's compliance.
.include ip/jeldix.sp
.include benches/cg_body.inc

.save v(xdut.dl_1) v(xdut.s2_1) v(xdut.dl_2) v(xdut.s2_2) v(xdut.dl_3) v(xdut.s2_3)

.control
* diagnostics over the record (cg_body's control has run the transient; its plot is tran1)
setplot tran1
let vds2_1 = v(xdut.dl_1) - v(xdut.s2_1)
let vds2_2 = v(xdut.dl_2) - v(xdut.s2_2)
let vds2_3 = v(xdut.dl_3) - v(xdut.s2_3)
meas tran vds2_min_1 min vds2_1 from=$&t_start to=$&t_stop
meas tran vds2_min_2 min vds2_2 from=$&t_start to=$&t_stop
meas tran vds2_min_3 min vds2_3 from=$&t_start to=$&t_stop
let vds2_min = vds2_min_1
if vds2_min_2 < vds2_min
  let vds2_min = vds2_min_2
end
if vds2_min_3 < vds2_min
  let vds2_min = vds2_min_3
end
echo "vds2_min_v = $&vds2_min"
.endc
.end
