* lp2: conversion gain with the joint inductor Lp2 set for a sweep
* ---------------------------------------------------------------------------------------------
* lp2.sp: cg's run with Lp2 set from lp2_swept
* ---------------------------------------------------------------------------------------------
* alterparam and reset rebuild the mixer with only Lp2 changed before cg's control runs
.param lp2_swept=1n
.csparam lp2_swept={lp2_swept}
.include ip/jeldix.sp

.control
alterparam jeldix_lines lp2=$&lp2_swept
reset
let lp2_nh = $&lp2_swept * 1e9
echo "lp2_nh = $&lp2_nh"
.endc

.include benches/cg_body.inc
.end
