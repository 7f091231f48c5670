* ---------------------------------------------------------------------------------------------
* lines.sp: every inductor, outside the drawn core
* ---------------------------------------------------------------------------------------------
* ---- ind_q10 --------------------------------------------------------------------------------
* The kit has no inductor model. Each spiral is R_dc + (L || Rp), Rp set for Q = 10.0 at 7 GHz,
* with the octagonal spiral's substrate capacitance at each end (design notes)
.subckt ind_q10 a b vss l=1n w=8u
.param rdc   = {1.0*l/1e-9}
.param xl0   = {2*3.141592653589793*7e9*l}
.param rp    = {(10*xl0*xl0 + sqrt(100*xl0**4 + 40*rdc*xl0*xl0*(xl0 - 10*rdc))) / (2*(xl0 - 10*rdc))}
* spiral geometry
.param pitch = {w + 2.1e-6}
.param turns = {(l*0.5*(1 + 3.55*0.5) / (2.25*1.2566371e-6*pitch))**(1/3)}
.param davg  = {turns*pitch/0.5}
.param trace = {turns*3.3137085*davg}
.param cend  = {0.5*(3.18e-6*trace*w + 31.175e-12*3.3137085*2*davg)}
Rdc a m {rdc}
L1 m b {l}
Rp m b {rp}
* cparasitic, so the cap corners scale it
XCa a vss cparasitic c={cend}
XCb b vss cparasitic c={cend}
.ends ind_q10

* ---- jeldix_lines ---------------------------------------------------------------------------
.subckt jeldix_lines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd vss
+ lg=1.2n ll=1.2n lp1=2n lp2=0.5n ld=1n lch=35n
* RF gate line: 50 ohm constant-k, half sections at both ends
XLg0 rfa g1_1 vss ind_q10 l={lg/2}
XLg1 g1_1 g1_2 vss ind_q10 l={lg}
XLg2 g1_2 g1_3 vss ind_q10 l={lg}
XLg3 g1_3 rft vss ind_q10 l={lg/2}
* LO gate line: the RF line's sections, so the LO keeps step with the RF
XLl0 loa lo_1 vss ind_q10 l={ll/2}
XLl1 lo_1 lo_2 vss ind_q10 l={ll}
XLl2 lo_2 lo_3 vss ind_q10 l={ll}
XLl3 lo_3 lot vss ind_q10 l={ll/2}
* Lp1, first feedback: 2 nH keeps its resonance with M2's gate near 11 GHz
XLp1_1 lo_1 g2_1 vss ind_q10 l={lp1}
XLp1_2 lo_2 g2_2 vss ind_q10 l={lp1}
XLp1_3 lo_3 g2_3 vss ind_q10 l={lp1}
* Lp2, second feedback: 0.5 nH from make lp2; carries the cell's DC at under 1 mV
XLp2_1 d1_1 s2_1 vss ind_q10 l={lp2}
XLp2_2 d1_2 s2_2 vss ind_q10 l={lp2}
XLp2_3 d1_3 s2_3 vss ind_q10 l={lp2}
* Drain line: 1 nH gave the highest gain; 4 ohm at the IF, so the IF meets at dl_1
XLd1 dl_1 dl_2 vss ind_q10 l={ld}
XLd2 dl_2 dl_3 vss ind_q10 l={ld}
XLd3 dl_3 dle vss ind_q10 l={ld/2}
* Drain choke, 35 nH: resonates ifn near 650 MHz and feeds the cells' DC. Drawn in 2 um lines,
* whose trace gives about the 35 ohm of R_dc
XLch dl_1 vdd vss ind_q10 l={lch} w=2u
.ends jeldix_lines
