* ---------------------------------------------------------------------------------------------
* macro.sp: the drawn macro, core with bias and buffer
* ---------------------------------------------------------------------------------------------
* The spirals stay off the macro: each of their nets is a macro pin.
.subckt jeldix_macro rf lo ifout en iref vdd vss
+ rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle
Xcore rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss jeldix_core
Xbias iref en vgg1 vgg2 vbuf vbg vdd vss jeldix_bias
Xbuf  ifb vbuf en ifout vdd vss jeldix_ifbuf
.ends jeldix_macro
