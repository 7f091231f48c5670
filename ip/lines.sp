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
*
* Each end also carries the spiral's capacitance to the substrate, C_end to vss, as in the
* physical pi model of a planar spiral (Yue and Wong, "Physical Modeling of Spiral Inductors on
* Silicon", IEEE Transactions on Electron Devices 2000, the section on the physical model:
* C_ox = l w eps_ox / t_ox, half at each port). The substrate's own R and C behind C_ox are left
* out, which keeps the whole of C_ox on the node.
* The geometry is an octagonal spiral as the kit's inductor PCells draw it, in TopMetal2 lines w wide
* (8 um unless set) at the PCells' 2.1 um space (pitch p = w + 2.1 um), filled to rho = (d_out - d_in)/(d_out + d_in)
* = 0.5 with d_out - d_in = 2 n p. Its turns follow from the modified Wheeler formula (Mohan et
* al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State
* Circuits 1999, the section on the modified Wheeler formula, octagon: K1 = 2.25, K2 = 3.55):
* L = K1 mu0 n^2 d_avg / (1 + K2 rho) with d_avg = n p / rho, so
* n = (L rho (1 + K2 rho) / (K1 mu0 p))^(1/3), and the trace is n octagons of 8 tan(22.5 deg) d_avg.
* At 1 nH: n = 3.65, d_out = 111 um, 891 um of trace (1.23 ohm at TopMetal2's 11 mohm/sq, near the
* R_dc above). C_ox: the kit's stack (libs.tech/parasitics/itf/sg13g2_typ.itf) puts TopMetal2 on
* 11.6 um of dielectrics, sum(t/eps_r) = 2.784 um, so 3.18 aF/um2 (Magic's extraction rules give
* 3.233); plus the fringe of the spiral's outer and inner edges at Magic's TopMetal2-to-substrate
* 31.175 aF/um (ihp-sg13g2-extract.tech), the edges between turns being shielded by their
* neighbours. C_end: 13.2 fF at 0.5 nH, 18.9 fF at 1 nH, 20.9 fF at 1.2 nH, 34.6 fF at 3 nH,
* 171 fF at 45 nH (36 fF at 35 nH in 2 um lines, as the choke is drawn). The kit's cparasitic
* carries it, so the cap corners scale it. The underpass's few fF across the spiral (about 10 fF
* for the choke) are left out.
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
XCa a vss cparasitic c={cend}
XCb b vss cparasitic c={cend}
.ends ind_q10

* jeldix_lines: the gate lines, the feedback inductors, the drain line and the drain choke.
* Every element is an ind_q10 (R_dc = 1 ohm/nH, Q = 10 at 7 GHz, its ends' substrate capacitance);
* the capacitance of each section is that, the devices' own and the tap cap_cmim in jeldix_core.
*
* Gate lines (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback",
* Sensors 2022, section 2.4: RF and LO fed to the three cells along artificial
* lines): 50 ohm constant-k T sections, Lg = Z0^2 C_tap = 2500 x 0.48 pF = 1.2 nH (C_tap: all a
* tap holds, cap, gate, wires, fill, spiral ends, lead; estimated 0.45 pF at 7 GHz as drawn), 60
* degrees a section at 7 GHz, cut-off 1/(pi sqrt(Lg C_tap)) = 13 GHz. RF and LO travel together, so
* the IF of the three cells adds in phase, while the LO each cell leaks back through M1's Cgd
* returns to the RF port with phases spread by twice the section angle and partly cancels.
* Ohmic loss: about 0.45 dB a full section at 7 GHz (theta / 2Q); at tt the three RF taps sit
* between -0.3 dB and +1.4 dB of the matched 10 mV level from 6.0 to 8.5 GHz (the half sections
* raise the first tap), inside the -1.5 dB budget.
*
* Feedback (Kim, Sensors 2022, section 2.3): Lp1 in series with M2's gate and Lp2 between M1's
* drain and M2's source each add a negative real part to the cell's transfer denominator, which
* raises the cell's gain; past their optimum the gain falls again. Kim's 120 pH and 30 pH serve
* 60 GHz. Lp1 was 3 nH from sweeps of Lp1 (0-6 nH) on the cell's gain (benches/feedback.sp) and
* the core's conversion gain, with its series resonance with M2's gate near 12 GHz. The spiral's
* own capacitance and the budgeted lead at g2 bring that resonance down to about 9 GHz, where the
* LO at 7.85 GHz swung M2's gate from -0.47 to 2.1 V and cg at 8.5 GHz stopped with a time step
* too small at ss_cold. Lp1 = 2 nH puts it back near 11 GHz (cg at 8.5 GHz with Lp2 = 0.5 nH:
* 5.99 dB at tt, 3.17 dB at ss_hot, make lp2).
* Lp2 = 0.5 nH is the value of make lp2 (Lp2 0.5-2 nH on the extracted core with the budgeted
* leads, tt and ss_hot over the band): the band's weakest point, ss_hot at 8.5 GHz, reads 3.17 dB
* at 0.5 nH, 2.04 dB at 1 nH and -0.14 dB at 2 nH, still rising at 0.5 nH. With the two 0.15 nH
* joint leads the joint holds 0.8 nH in all.
.subckt jeldix_lines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd vss
+ lg=1.2n ll=1.2n lp1=2n lp2=0.5n ld=1n lch=35n
* RF gate line: half sections at both ends (mid-series image impedance near 50 ohm in band)
XLg0 rfa g1_1 vss ind_q10 l={lg/2}
XLg1 g1_1 g1_2 vss ind_q10 l={lg}
XLg2 g1_2 g1_3 vss ind_q10 l={lg}
XLg3 g1_3 rft vss ind_q10 l={lg/2}
* LO gate line: the same 50 ohm, 60 degree sections, so the LO reaches each cell with the RF's delay
XLl0 loa lo_1 vss ind_q10 l={ll/2}
XLl1 lo_1 lo_2 vss ind_q10 l={ll}
XLl2 lo_2 lo_3 vss ind_q10 l={ll}
XLl3 lo_3 lot vss ind_q10 l={ll/2}
* Lp1: series with M2's gate (section 2.3, first feedback); it also resonates M2's gate capacitance
* above the band and raises the LO swing at g2
XLp1_1 lo_1 g2_1 vss ind_q10 l={lp1}
XLp1_2 lo_2 g2_2 vss ind_q10 l={lp1}
XLp1_3 lo_3 g2_3 vss ind_q10 l={lp1}
* Lp2: between M1's drain and M2's source (section 2.3, second feedback); it carries the cell's
* DC, R_dc = 1 ohm/nH costs under 1 mV
XLp2_1 d1_1 s2_1 vss ind_q10 l={lp2}
XLp2_2 d1_2 s2_2 vss ind_q10 l={lp2}
XLp2_3 d1_3 s2_3 vss ind_q10 l={lp2}
* Drain line: Ld = 1 nH sections. At the IF each is 4 ohm, so the three IF currents meet at dl_1
* (= ifn); at RF and LO the sections with the drains' capacitance spread the phases with which the
* three cells' LO and RF reach dl_1. Ld from 0.5 to 3 nH moved the conversion gain by under 0.5 dB
* and the LO on ifn between 20 and 85 mV; 1 nH gave the highest gain.
XLd1 dl_1 dl_2 vss ind_q10 l={ld}
XLd2 dl_2 dl_3 vss ind_q10 l={ld}
XLd3 dl_3 dle vss ind_q10 l={ld/2}
* Drain choke, 35 nH: feeds the cells' DC from vdd and resonates ifn's capacitance near 650 MHz;
* R_dc = 35 ohm, in parallel with R_IF's 630 ohm, drops under 0.25 V at the 6 mA budget. It was
* 45 nH until the spirals' own capacitance, the budgeted leads and the fill under Cc put about
* 0.37 pF more on the drain line (ifn then peaked at 578 MHz at tt and read 174 ohm at 650 MHz at
* ff_hot with 40 nH); 35 nH brings the peak back to 614 MHz at tt, with R_IF raised to 630 ohm.
* Drawn in 2 um lines: 16 turns, 198 um across, whose 7.1 mm of trace is about the 35 ohm of R_dc
* (in 8 um lines it would be about 360 um across with some 150 fF at each end, all of it on ifn)
XLch dl_1 vdd vss ind_q10 l={lch} w=2u
.ends jeldix_lines
