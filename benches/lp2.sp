* lp2: conversion gain with the joint inductor Lp2 set for a sweep
* ------------------------------------------------------------------------------------------------
* lp2.sp: cg's run with jeldix_lines' Lp2 set from lp2_swept
* ------------------------------------------------------------------------------------------------
* make lp2 runs it with --at lp2_swept=... --at frf=...; the post is cg's (py/ifpower.py).
* alterparam changes jeldix_lines' default lp2 and reset rebuilds the circuit before cg's own
* control block runs, so the mixer is ip/jeldix.sp's with only Lp2 changed. The deck prints
* lp2_nh, which py/lp2sweep.py holds against the value that the run was asked for.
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
