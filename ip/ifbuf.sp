* ---------------------------------------------------------------------------------------------
* ifbuf.sp: source-follower IF buffer into 50 ohm
* ---------------------------------------------------------------------------------------------
.subckt jeldix_ifbuf ifb vbuf en ifout vdd vss

* follower
* About 100 mS at 7.2 mA (gm/Id 14) needs a wide device in moderate inversion: 1200 um gives
* 0.1 dB over 960 um. L = 0.2 um cuts the loss to its own gds (+0.15 dB over 0.13 um). Input
* 0.95 pF in the schematic (about 0.14 pF less extracted, design note 161), which Cc passes
* almost whole. 2 um fingers keep the gate resistance low.
XMF   vdd   ifb   src   vss  sg13_lv_nmos w=1200u l=0.2u ng=600 rfmode=1
* Dummies at both ends of its 12 rows, gate and both sides on src: off, and every edge finger
* of XMF sees the same poly and diffusion as an inner one
XMFD  src   src   src   vss  sg13_lv_nmos w=48u l=0.2u ng=24

* enable switch
* Cascodes the sink, so the source sees under 1 mS of it (a bare sink cost 0.6 dB), and is the
* third device off in the stack in sleep. 200 um: 400 um gains nothing, 100 um cuts the sink's
* Vds margin at ss_cold from 0.17 to 0.10 V.
XMSW  src   enbb  snk   vss  sg13_lv_nmos w=200u l=0.13u ng=100

* current sink
* 140 copies of the bias block's diode (2 um fingers, l = 0.5 um): 7.2 mA at tt under the 8 mA
* budget. Its gate puts 3.8 pF on vbuf.
XMS   snk   vbuf  vss   vss  sg13_lv_nmos w=1400u l=0.5u ng=700
* Dummies at both ends of its 20 rows, tied to the end strip's net (35 fingers a row, so the
* rows end on vss at one side and on snk at the other)
XMSD1 vss   vss   vss   vss  sg13_lv_nmos w=40u l=0.5u ng=20
XMSD2 snk   snk   snk   vss  sg13_lv_nmos w=40u l=0.5u ng=20

* output coupling
* 30 pF: 8.2 ohm in series with the 50 ohm load at 650 MHz, 0.1 dB over 20 pF. Four equal units
* under the kit's 5625 um2 for one MIM, with the capacitance of the single 141.42 um plate, edge
* included (30.02 pF). Bottom plate on ifout, the 50 ohm side.
XCO1  src   ifout  cap_cmim w=80.84u l=61.8u
XCO2  src   ifout  cap_cmim w=80.84u l=61.8u
XCO3  src   ifout  cap_cmim w=80.84u l=61.8u
XCO4  src   ifout  cap_cmim w=80.84u l=61.8u

* enable decode
* Minimum inverters; XMIP2 at 2 um charges enbb to 90 % in 13 ns at ss_cold
XMIP  enb   en    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
XMIN  enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP2 enbb  enb   vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1
XMIN2 enbb  enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* 2 pF holds the switch's gate still at 650 MHz against its Cgs (a bare inverter cost 0.2 dB).
* An nMOS in inversion while awake, so it takes no Metal5 from Cout: 80 fingers of 2 x 1 um give
* 2.02 pF at tt, 1.2 V, 27 C (1.95 pF ss, 2.10 pF ff), from an .ac run at 650 MHz on the device
* alone (make xcg). In sleep enbb sits at vss and the capacitor is depleted, which is harmless.
XCG   vss   enbb  vss   vss  sg13_lv_nmos w=160u l=1u ng=80
* Empties vbuf's 3.8 pF to 10 % in 7 ns in sleep
XMPD  vbuf  enb   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
.ends jeldix_ifbuf
