* jeldix_lines: every inductor of Jeldix, outside the drawn core.
*
* ind_q10: the one inductor model of the project. The kit has no inductor model, so each spiral is
* the metal's DC resistance in series with L, and a shunt loss Rp across L that makes Q = 10.0 at
* 7 GHz. R_dc = 1.0 ohm per nH is the kit's own estimate for its two-turn spiral PCell (221.5 pH,
* 1.386 ohm at 2 um wide) scaled to 8 um top-metal lines. It gives Q near 4 at 650 MHz and 10 at
* 7 GHz, falling above, as a spiral does.
* Rp solves Q(w0) = 10 exactly for R_dc + (jX || Rp), X = w0 L:
*   Rp = (10 X^2 + sqrt(100 X^4 + 40 R_dc X^2 (X - 10 R_dc))) / (2 (X - 10 R_dc)),
* which tends to the first-order form Rp = X^2 / (X/10 - R_dc) (about 569 ohm per nH) when Rp >> X.
.subckt ind_q10 a b l=1n
.param rdc = {1.0*l/1e-9}
.param xl0 = {2*3.141592653589793*7e9*l}
.param rp = {(10*xl0*xl0 + sqrt(100*xl0**4 + 40*rdc*xl0*xl0*(xl0 - 10*rdc))) / (2*(xl0 - 10*rdc))}
Rdc a m {rdc}
L1 m b {l}
Rp m b {rp}
.ends ind_q10

* jeldix_lines: the gate lines, the feedback inductors, the drain line and the drain choke.
* Every element is an ind_q10 (R_dc = 1 ohm/nH, Q = 10 at 7 GHz); the capacitance of each section
* is the devices' own plus the tap cap_cmim in jeldix_core.
*
* Gate lines (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback",
* Sensors 2022, section 2.4: RF and LO fed to the three cells along artificial
* lines): 50 ohm constant-k T sections, Lg = Z0^2 C_tap = 2500 x 0.48 pF = 1.2 nH, about 60 degrees a
* section at 7 GHz, cut-off 1/(pi sqrt(Lg C_tap)) = 13 GHz. RF and LO travel forward together, so
* the IF of the three cells adds in phase, while the LO each cell leaks back through M1's Cgd
* returns to the RF port with phases spread by twice the section angle and partly cancels.
* Ohmic loss: about 0.45 dB a full section at 7 GHz (theta / 2Q); at tt the three RF taps sit
* between -0.3 dB and +1.4 dB of the matched 10 mV level from 6.0 to 8.5 GHz (the half sections
* raise the first tap), inside the -1.5 dB budget.
*
* Feedback (Kim, Sensors 2022, section 2.3): Lp1 in series with M2's gate and Lp2 between M1's
* drain and M2's source each add a negative real part to the cell's transfer denominator, which
* raises the cell's gain; past their optimum the gain falls again. Kim's 120 pH and 30 pH serve
* 60 GHz; here Lp1 = 3 nH and Lp2 = 1 nH come from sweeps of Lp1 (0-6 nH) and Lp2 (0-4 nH) on the
* cell's gain (benches/feedback.sp) and the core's conversion gain. Both inductors together add
* 0.7-1.5 dB of conversion gain across the band at tt; of 0.5, 1 and 2 nH, Lp2 = 1 nH gives the
* highest worst-case gain over 6.0-8.5 GHz. Lp1 stops at 3 nH so that its series resonance with
* M2's gate (about 12 GHz) stays well above the LO band and the LO line's taps stay near 50 ohm.
.subckt jeldix_lines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd
+ lg=1.2n ll=1.2n lp1=3n lp2=1n ld=1n lch=45n
* RF gate line: half sections at both ends (mid-series image impedance near 50 ohm in band)
XLg0 rfa g1_1 ind_q10 l={lg/2}
XLg1 g1_1 g1_2 ind_q10 l={lg}
XLg2 g1_2 g1_3 ind_q10 l={lg}
XLg3 g1_3 rft ind_q10 l={lg/2}
* LO gate line: the same 50 ohm, 60 degree sections, so the LO reaches each cell with the RF's delay
XLl0 loa lo_1 ind_q10 l={ll/2}
XLl1 lo_1 lo_2 ind_q10 l={ll}
XLl2 lo_2 lo_3 ind_q10 l={ll}
XLl3 lo_3 lot ind_q10 l={ll/2}
* Lp1: series with M2's gate (section 2.3, first feedback); it also resonates M2's gate capacitance
* above the band and raises the LO swing at g2
XLp1_1 lo_1 g2_1 ind_q10 l={lp1}
XLp1_2 lo_2 g2_2 ind_q10 l={lp1}
XLp1_3 lo_3 g2_3 ind_q10 l={lp1}
* Lp2: between M1's drain and M2's source (section 2.3, second feedback); it carries the cell's
* DC, R_dc = 1 ohm/nH costs under 2 mV
XLp2_1 d1_1 s2_1 ind_q10 l={lp2}
XLp2_2 d1_2 s2_2 ind_q10 l={lp2}
XLp2_3 d1_3 s2_3 ind_q10 l={lp2}
* Drain line: Ld = 1 nH sections. At the IF each is 4 ohm, so the three IF currents meet at dl_1
* (= ifn); at RF and LO the sections with the drains' capacitance spread the phases with which the
* three cells' LO and RF reach dl_1. Ld from 0.5 to 3 nH moved the conversion gain by under 0.5 dB
* and the LO on ifn between 20 and 85 mV; 1 nH gave the highest gain.
XLd1 dl_1 dl_2 ind_q10 l={ld}
XLd2 dl_2 dl_3 ind_q10 l={ld}
XLd3 dl_3 dle ind_q10 l={ld/2}
* Drain choke, 45 nH: feeds the cells' DC from vdd and resonates ifn's capacitance near 650 MHz;
* Z_IF is about 1.1 w_IF Lch with the damping resistor; R_dc = 45 ohm, in parallel with R_IF's
* 500 ohm, drops under 0.25 V at the 6 mA budget
XLch dl_1 vdd ind_q10 l={lch}
.ends jeldix_lines
