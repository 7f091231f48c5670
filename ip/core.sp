* jeldix_core: the drawn core of Jeldix: three cascode cells, the DC blocks, the gate-line taps and
* terminations, the bias feeds, the IF network and the enable pull-downs. Every inductor is in
* jeldix_lines; here only kit devices (sg13_lv_nmos/pmos, cap_cmim, rppd). Its wire loads come from the extracted layout (layout/core.py).
* Technique: Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback",
* Sensors 2022: section 2.1 (cascode drain-mixer bias), 2.3 (feedback inductors, in jeldix_lines),
* 2.4 (three cells on artificial gate lines, IF summed on a drain line, terminated gate lines,
* gate bias fed through the terminations).
* Capacitors: cap_cmim at 1.5 fF/um2 (plus 0.04 fF/um of edge); rppd: 260 ohm/sq plus about
* 35 ohm um / w at its two heads, all with b=0 (one straight bar).
.subckt jeldix_core rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss
+ wtg=12.0u wtl=11.0u wcif=11.0u

* --- the three cells: separate identical instances, one orientation (never m=3) ---
Xc1 g1_1 d1_1 s2_1 g2_1 dl_1 vss jeldix_cell
Xc2 g1_2 d1_2 s2_2 g2_2 dl_2 vss jeldix_cell
Xc3 g1_3 d1_3 s2_3 g2_3 dl_3 vss jeldix_cell

* --- RF input and RF gate line (section 2.4) ---
* Crf: DC block, 4.0 pF (51.6 um square): 6.6 ohm at 6 GHz in series with the 50 ohm line
XCrf rf rfa cap_cmim w=51.6u l=51.6u
* RF taps: cap_cmim 12 um square (0.22 pF). With M1's gate (about 60 fF, more through the joint's
* Miller charge), the wire and the fill, the core's side of a tap holds about 0.35 pF; behind the
* pin's 0.15 nH lead it looks larger toward the band top (C / (1 - w^2 L C)), and the spirals' own
* ends add about 40 fF, so the line stays near 50 ohm: 41-54 ohm at the RF pin from 6.0 to 8.5 GHz
* at tt, ss_cold and ff_hot. At 14 um (0.30 pF, chosen before the leads) the pin read 30 ohm at
* 8.5 GHz at ss_cold.
XCg1 g1_1 vss cap_cmim w={wtg} l={wtg}
XCg2 g1_2 vss cap_cmim w={wtg} l={wtg}
XCg3 g1_3 vss cap_cmim w={wtg} l={wtg}
* Rt: 50 ohm termination (rppd 4 x 0.5 um); Ct: 5.0 pF (57.7 um square) to vss, 5 ohm at 6 GHz,
* so the line sees 50 ohm in band and the gate sits at vgg1 with no DC current
XRtg rft rtj vss rppd w=4u l=0.5u b=0
XCtg rtj vss cap_cmim w=57.7u l=57.7u
* Bias feed: 5.2 kohm (rppd 0.5 x 10 um) from vgg1 into the termination's junction; far above
* |Z| there, and 5.2 kohm x (Ct + line) = 34 ns keeps the wake-up short
XRfg vgg1 rtj vss rppd w=0.5u l=10u b=0

* --- LO input and LO gate line (section 2.4) ---
* Clo: DC block, 4.0 pF, as Crf
XClo lo loa cap_cmim w=51.6u l=51.6u
* LO taps: cap_cmim 11 um square (0.18 pF). M2's gate behind Lp1 and the leads looks larger than
* its 60 fF near the band top, as do the taps behind their leads; this size keeps the LO pin at
* 42-60 ohm over 5.35-7.85 GHz with the same 1.2 nH sections (15 um gave 24 ohm at 7.85 GHz,
* ss_cold, once the leads were in).
XCl1 lo_1 vss cap_cmim w={wtl} l={wtl}
XCl2 lo_2 vss cap_cmim w={wtl} l={wtl}
XCl3 lo_3 vss cap_cmim w={wtl} l={wtl}
* Termination and bias feed as on the RF line; it also absorbs the LO that passed the three cells
XRtl lot ltj vss rppd w=4u l=0.5u b=0
XCtl ltj vss cap_cmim w=57.7u l=57.7u
XRfl vgg2 ltj vss rppd w=0.5u l=10u b=0

* --- IF network on dl_1 = ifn ---
* The node: 3 x M2 drain (about 45 fF each), the drain-line wires, the far-end termination
* (0.2 pF), C_IF, Cc's bottom plate with the fill under it, the choke's and the drain-line spirals'
* own ends and their leads; Cc (20 pF) puts the buffer's 0.95 pF input almost whole on ifn. With
* Lch = 35 nH (jeldix_lines) the extracted core peaks at 614 MHz and reads 201 ohm at 650 MHz,
* -3 dB from 442 to 842 MHz at tt (192-207 ohm over tt, ss_cold and ff_hot: `signoff sim
* signoff/jeldix.toml ifnode`). The 400-900 MHz edges and Z_IF >= 200 ohm cannot both be met with
* these parts: the 200 ohm that the gain budget asks for is kept, and the datasheet states the
* edges.
* C_IF: 0.18 pF (11.0 um square), the rest of the node's capacitance; it also shunts the LO and
* RF that reach ifn. The schematic's 0.26 pF (13.17 um) peaked at 616 MHz with estimated wire
* loads; drawn, Cc's bottom plate adds about 117 fF to ifn (the extraction), which pulled the
* peak to 594 MHz and Z_IF to 196 ohm at tt, so C_IF came down by that much. The fill under Cc
* later added 145 fF and the spirals and leads about 0.23 pF more; the choke came down instead.
XCif dl_1 vss cap_cmim w={wcif} l={wcif}
* R_IF: 630 ohm to vdd (rppd 2 x 4.6 um) damps the resonance: with the choke's own loss (Q about
* 4 at 650 MHz), the cells' output conductance and the drain-line end termination it sets Z_IF
* near 200 ohm. It was 500 ohm (2 x 3.58 um) with the 45 nH choke; with 35 nH the choke's own
* loss is lower in ohms, and 500 ohm left ff_hot at 177 ohm. It also carries a share of the
* cells' DC, so the choke drops under 0.25 V at 6 mA.
XRif dl_1 vdd vss rppd w=2u l=4.6u b=0
* Cc: 20 pF from ifn to the buffer gate: against the follower's 0.95 pF input it passes 95 % of
* ifn's IF voltage (2 pF passed 68 %, -3.4 dB). Bottom plate on ifn, where the tank absorbs its
* plate capacitance; top plate on ifb. Built as four equal 5.0 pF units (57.7 um square, as Ct),
* here and in the layout alike: the kit's DRC limits one MIM device to 5625 um2 (MIM.g), and one
* 115.47 um square (13,333 um2) breaks it; four instances so that LVS matches unit for unit
XCc1 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc2 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc3 ifb dl_1 cap_cmim w=57.7u l=57.7u
XCc4 ifb dl_1 cap_cmim w=57.7u l=57.7u
* R_bg: 3.6 kohm (rppd 1 x 13.66 um) from vbg to the buffer gate: R_bg x (Cc + Cin) = 76 ns keeps
* the wake-up inside the plan's 80 ns a network; 3.6 kohm is 18 times |Z_IF|, so it loads ifn by
* under 0.5 dB
XRbg vbg ifb vss rppd w=1u l=13.66u b=0

* --- drain-line far end: small R-C termination for the RF and LO that the cells put on it ---
* 100 ohm (rppd 2 x 0.5 um, about 100 ohm) with 0.2 pF (11.5 um square): 0.07 mS of loss at the IF
XRde dle dlt vss rppd w=2u l=0.5u b=0
XCde dlt vss cap_cmim w=11.5u l=11.5u

* --- enable: pull vgg1, vgg2 and vbg to vss when en is low ---
* Inverter of en (pmos 1 um, nmos 0.5 um, L 0.13 um): drives the three pull-down gates only
XMip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Pull-downs: 1 um x 0.13 um nMOS; on, each holds its node within 2 mV of vss against 1.3 uA of
* leakage from the bias block (ff_hot); off, each leaks about 3 nA at ff_hot with 0.8 V across it
* (a 0.26 um long one leaks 13 nA there: the short device's halo raises its threshold)
XMs1 vgg1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs2 vgg2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs3 vbg enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends jeldix_core
