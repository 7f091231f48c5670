* cg: conversion gain and supply power of Jeldix at one RF frequency (post: py/ifpower.py)
* ---------------------------------------------------------------------------------------------
* cg.sp: conversion gain and supply power at one frequency
* ---------------------------------------------------------------------------------------------
.include ip/jeldix.sp
.include benches/cg_body.inc

.save v(xdut.dl_1) v(xdut.s2_1) v(xdut.dl_2) v(xdut.s2_2) v(xdut.dl_3) v(xdut.s2_3)

.control
* least M2 drain-source voltage over the record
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
