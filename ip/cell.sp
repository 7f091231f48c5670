* jeldix_cell: one cascode drain-mixer cell of the distributed core.
* M1 (lower, RF on its gate) runs in triode as the drain mixer; M2 (upper, LO on
* its gate) pumps M1's drain-source voltage at the LO rate and passes the IF current up to the
* drain line (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback",
* Sensors 2022, section 2.1: the cascode drain mixer and its bias). The feedback inductors Lp1
* (LO tap to g2) and Lp2 (d1 to s2) of section 2.3 sit outside, in jeldix_lines.
*
* Ports: g1 = M1 gate (RF line tap), d1 = M1 drain (joint, M1 side of Lp2), s2 = M2 source (joint,
* M2 side of Lp2), g2 = M2 gate (behind Lp1), d2 = M2 drain (drain-line tap), vss = source and body.
*
* Unit finger: 2 um x 0.13 um for both devices; the replica bias copies this finger 1:N.
* Bias: py/biasmap.py maps dgm/dVds of M1's finger at tt (doc/biasmap.png); at the budgeted
* 1.5 mA a cell its ridge is Vgs1 = 0.72 V, Vds1 = 0.13 V, which jeldix_bias reproduces (vgg1
* 0.72 V, vgg2 0.81 V, joint 0.135 V at tt, schematic). Transient sweeps with ideal gate biases
* along the 1.5 mA contour (core alone, tt) found the conversion gain still rising as the joint
* goes deeper into triode (Vds1 0.19 V: -1.1 dB, 0.13 V: -0.7 dB, 0.065 V: +0.3 dB against
* 0.090 V) while the current with the LO on climbs from 3.7 to 5.4 mA: the map's point gives up
* about 0.7 dB for current and margin.
.subckt jeldix_cell g1 d1 s2 g2 d2 vss
* M1: 20 x 2 um = 40 um. Conversion gain in triode scales with width; 40 um keeps the LO that
* leaks back through its triode Cgd (about 0.55 fF/um) low: the three cells give 34.4 dB of
* LO-to-RF isolation at tt, 30.6 dB at ss_cold (benches/sp.sp, whole mixer, schematic). rfmode=1
* keeps the gate resistance and substrate network; as=0 lets the model compute junction areas
* from w and ng.
XM1 d1 g1 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
* M2: the same 20 x 2 um as M1, so both share one finger and one joint current; its gate
* capacitance (about 60 fF) with Lp1 makes the series-resonant boost of the LO swing at g2
* (2 to 5 dB over the matched LO level across the band).
XM2 d2 g2 s2 vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1
.ends jeldix_cell
