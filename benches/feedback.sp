Jeldix feedback bench: one cascode cell as an amplifier, with and without Lp1 and Lp2
* ---------------------------------------------------------------------------------------------
* feedback.sp: one cell with and without Lp1 and Lp2
* ---------------------------------------------------------------------------------------------
* Bias as jeldix_bias gives it at tt, gain as S21 between 50 ohm ports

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

* b: Lp1 only
Vrfb rfsb 0 dc {vgg1} ac 1
Rrfb rfsb g1b 50
Vlob losb 0 dc {vgg2}
Rlob losb lob 50
XLp1b lob g2b 0 ind_q10 l=2n
Xb g1b jb jb g2b d2b 0 jeldix_cell
Rlb d2b vdd 50

* c: Lp2 only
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
