Jeldix feedback bench: one cascode cell as an amplifier, with and without Lp1 and Lp2
* The technique's justification (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using
* Inductive Feedback", Sensors 2022, section 2.3). Lp1 in series with M2's gate and Lp2 between
* M1's drain and M2's source each put a negative real term into the denominator of the cell's
* transfer impedance, so the gain rises; too much inductance makes that term grow again and the
* gain falls, so each has an optimum.
* Result (signoff sim signoff/jeldix.toml feedback --corner tt; schematic cell, 1.2 V, 25 C, with
* Lp1 = 2 nH and Lp2 = 0.5 nH): with both inductors the cell gains 0.41, 0.59 and 0.90 dB more
* than with neither at 6.0, 7.0 and 8.5 GHz (-2.75 dB against -3.35 dB at 7.0 GHz), the lift
* growing with frequency as section 2.3 predicts. At DC bias most of it is Lp1's (Lp1 alone:
* -2.87 dB at 7.0 GHz); Lp2 alone adds under 0.1 dB, because at DC bias M1's triode conductance
* holds the joint and leaves Lp2's negative term little to act on. With Lp1 = 3 nH and
* Lp2 = 1 nH, the values before the leads were budgeted, the lift was 0.58, 0.82 and 1.19 dB.
* Under the LO, make lp2 sweeps Lp2 on the whole extracted core with its leads.
*
* Four identical cells, each its own instance, at the core's DC bias at tt (vgg1 = 0.72 V, vgg2 = 0.81 V,
* what jeldix_bias gives):
*   a: Lp1 and Lp2   b: Lp1 only   c: Lp2 only   d: neither ("without" joins the two nodes directly)
* RF gate driven from a 50 ohm port (ac 1, so the available wave is 0.5 V); LO gate AC-grounded
* through its own 50 ohm LO port at vgg2; M2's drain into a 50 ohm load returned to vdd (the load
* also feeds the cell's DC, 1.5 mA, so the drain sits near vdd - 76 mV).
* Gain = 20 log10 |2 V(d2) / V(source)|, the transducer gain S21 of the cell between 50 ohm ports.
* Lp1 = 2 nH and Lp2 = 0.5 nH are the values in jeldix_lines; every inductor is an ind_q10
* (without the leads of the top level).
* Prints fb_db_<case>_<f> at 6.0, 7.0 and 8.5 GHz and fb_lift_db_<f> (case a minus case d);
* writes the 1-14 GHz sweep of all four to feedback_ac.txt in the working directory
* (py/plot_feedback.py draws it).

.param vgg1 = 0.72
.param vgg2 = 0.81

Vdd vdd 0 {vdd}

* a: Lp1 and Lp2
Vrfa rfsa 0 dc {vgg1} ac 1
Rrfa rfsa g1a 50
Vloa losa 0 dc {vgg2}
Rloa losa loa 50
XLp1a loa g2a 0 ind_q10 l=2n
XLp2a d1a s2a 0 ind_q10 l=0.5n
Xa g1a d1a s2a g2a d2a 0 jeldix_cell
Rla d2a vdd 50

* b: Lp1 only (joint joined directly)
Vrfb rfsb 0 dc {vgg1} ac 1
Rrfb rfsb g1b 50
Vlob losb 0 dc {vgg2}
Rlob losb lob 50
XLp1b lob g2b 0 ind_q10 l=2n
Xb g1b jb jb g2b d2b 0 jeldix_cell
Rlb d2b vdd 50

* c: Lp2 only (M2's gate on the LO port directly)
Vrfc rfsc 0 dc {vgg1} ac 1
Rrfc rfsc g1c 50
Vloc losc 0 dc {vgg2}
Rloc losc g2c 50
XLp2c d1c s2c 0 ind_q10 l=0.5n
Xc g1c d1c s2c g2c d2c 0 jeldix_cell
Rlc d2c vdd 50

* d: neither
Vrfd rfsd 0 dc {vgg1} ac 1
Rrfd rfsd g1d 50
Vlod losd 0 dc {vgg2}
Rlod losd g2d 50
Xd g1d jd jd g2d d2d 0 jeldix_cell
Rld d2d vdd 50

.control
op
echo "fb_vds1 = $&v(d1a)"
let fb_id_cell = -1000*@vdd[i]/4
echo "fb_id_cell_ma = $&fb_id_cell"
ac lin 131 1e9 14e9
let fb_lp1_lp2 = db(2*v(d2a))
let fb_lp1 = db(2*v(d2b))
let fb_lp2 = db(2*v(d2c))
let fb_none = db(2*v(d2d))
meas ac fb_db_lp1_lp2_6g0 find fb_lp1_lp2 at=6.0e9
meas ac fb_db_lp1_lp2_7g0 find fb_lp1_lp2 at=7.0e9
meas ac fb_db_lp1_lp2_8g5 find fb_lp1_lp2 at=8.5e9
meas ac fb_db_lp1_6g0 find fb_lp1 at=6.0e9
meas ac fb_db_lp1_7g0 find fb_lp1 at=7.0e9
meas ac fb_db_lp1_8g5 find fb_lp1 at=8.5e9
meas ac fb_db_lp2_6g0 find fb_lp2 at=6.0e9
meas ac fb_db_lp2_7g0 find fb_lp2 at=7.0e9
meas ac fb_db_lp2_8g5 find fb_lp2 at=8.5e9
meas ac fb_db_none_6g0 find fb_none at=6.0e9
meas ac fb_db_none_7g0 find fb_none at=7.0e9
meas ac fb_db_none_8g5 find fb_none at=8.5e9
let fb_lift_db_6g0 = fb_db_lp1_lp2_6g0 - fb_db_none_6g0
let fb_lift_db_7g0 = fb_db_lp1_lp2_7g0 - fb_db_none_7g0
let fb_lift_db_8g5 = fb_db_lp1_lp2_8g5 - fb_db_none_8g5
echo "fb_lift_db_6g0 = $&fb_lift_db_6g0"
echo "fb_lift_db_7g0 = $&fb_lift_db_7g0"
echo "fb_lift_db_8g5 = $&fb_lift_db_8g5"
set wr_singlescale
set wr_vecnames
wrdata feedback_ac.txt fb_lp1_lp2 fb_lp1 fb_lp2 fb_none
.endc
.end
