* ---------------------------------------------------------------------------------------------
* core.sp: the drawn core, cells, taps and IF network
* ---------------------------------------------------------------------------------------------
.subckt jeldix_core rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss
+ wtg=12.0u wtl=11.0u wcif=11.0u

* ---- cells ----------------------------------------------------------------------------------
* Three instances, never m=3: copies made with m share one mismatch draw
Xc1 g1_1 d1_1 s2_1 g2_1 dl_1 vss jeldix_cell
Xc2 g1_2 d1_2 s2_2 g2_2 dl_2 vss jeldix_cell
Xc3 g1_3 d1_3 s2_3 g2_3 dl_3 vss jeldix_cell

* ---- RF gate line ---------------------------------------------------------------------------
* Crf, DC block: 4.0 pF is 6.6 ohm at 6 GHz in series with the 50 ohm line
XCrf rf rfa cap_cmim w=51.6u l=51.6u

* RF taps, 0.22 pF: with the gate, wires, fill, lead and spiral ends the line stays near 50 ohm
XCg1 g1_1 vss cap_cmim w={wtg} l={wtg}
XCg2 g1_2 vss cap_cmim w={wtg} l={wtg}
XCg3 g1_3 vss cap_cmim w={wtg} l={wtg}

* Termination: 50 ohm on 5.0 pF, so the gate sits at vgg1 with no DC current
XRtg rft rtj vss rppd w=4u l=0.5u b=0
XCtg rtj vss cap_cmim w=57.7u l=57.7u

* Bias feed, 5.2 kohm: far above |Z| at the junction, 34 ns into Ct and the line
XRfg vgg1 rtj vss rppd w=0.5u l=10u b=0

* ---- LO gate line ---------------------------------------------------------------------------
* Clo, DC block: 4.0 pF, as Crf
XClo lo loa cap_cmim w=51.6u l=51.6u

* LO taps, 0.18 pF: M2's gate behind Lp1 and its lead looks larger near the band top
XCl1 lo_1 vss cap_cmim w={wtl} l={wtl}
XCl2 lo_2 vss cap_cmim w={wtl} l={wtl}
XCl3 lo_3 vss cap_cmim w={wtl} l={wtl}

* Termination and bias feed as on the RF line; it also absorbs the LO that passed the cells
XRtl lot ltj vss rppd w=4u l=0.5u b=0
XCtl ltj vss cap_cmim w=57.7u l=57.7u
XRfl vgg2 ltj vss rppd w=0.5u l=10u b=0

* ---- IF network on dl_1 (ifn) ---------------------------------------------------------------
* C_IF, 0.18 pF: the rest of the node's capacitance for a 650 MHz peak with Lch; it also
* shunts the LO and RF on ifn
XCif dl_1 vss cap_cmim w={wcif} l={wcif}

* R_IF, 630 ohm to vdd: damps the tank to Z_IF near 200 ohm and carries a share of the DC
XRif dl_1 vdd vss rppd w=2u l=4.6u b=0

* Cc, 20 pF in four 5.0 pF units: passes 95 % of ifn into the buffer's 0.95 pF. One MIM device
* may not exceed 5625 um2 (MIM.g), so it is four instances here and in the layout
XCc1 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc2 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc3 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc4 ifb dl_1 cap_cmim w=57.7u l=57.7u

* R_bg, 3.6 kohm: 76 ns into Cc and the buffer gate, 18 times |Z_IF| so it barely loads ifn
XRbg vbg ifb vss rppd w=1u l=13.66u b=0

* ---- drain-line far end ---------------------------------------------------------------------
* 100 ohm on 0.2 pF: terminates the RF and LO on the line, 0.07 mS of loss at the IF
XRde dle dlt vss rppd w=2u l=0.5u b=0
XCde dlt vss cap_cmim w=11.5u l=11.5u

* ---- enable ---------------------------------------------------------------------------------
* Inverter of en: drives the three pull-down gates only
XMip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Pull-downs, 1 um x 0.13 um: hold 2 mV against the bias block's leakage. The short length is
* deliberate: at 0.26 um the halo implant makes them leak four times more
XMs1 vgg1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs2 vgg2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs3 vbg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends jeldix_core
