* fingers_rc: known answer of the gate-admittance reading of benches/fingers.sp. Each gate source
* drives a plain series R-C in place of the transistor: "merged" 40 ohm + 60 fF, "fingers"
* 6 ohm + 90 fF, so the reading must give cgg_ff 60 and 90, rg_ohm 40 and 6, cgg_ratio 1.5,
* rg_ratio 6.667 (unequal values, so a swapped pair shows). Run by tests/test_benches.py.
Vgmerged gmerged 0 dc 0 ac 1
Rmerged gmerged cm 40
Cmerged cm 0 60f
Vgfingers gfingers 0 dc 0 ac 1
Rfingers gfingers cf 6
Cfingers cf 0 90f
.include benches/fingers_body.inc
.end
