* ---------------------------------------------------------------------------------------------
* jeldix.sp: top level, core, leads, lines, bias and buffer
* ---------------------------------------------------------------------------------------------
* NAME_far is a lead's far end, at the spiral, bias block or buffer
.subckt jeldix rf lo ifout en iref vdd vss
Xcore rf_core lo_core rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en_core vdd_core vss
+ jeldix_core
Xleads rf_core lo_core rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en_core vdd_core
+ rf lo rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far
+ lot_far g2_1_far g2_2_far g2_3_far d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far ifb_far vgg1_far vgg2_far vbg_far en vdd vss jeldix_leads
Xlines rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far lot_far
+ g2_1_far g2_2_far g2_3_far d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far vdd vss jeldix_lines
Xbias iref en vgg1_far vgg2_far vbuf vbg_far vdd vss jeldix_bias
Xbuf ifb_far vbuf en ifout vdd vss jeldix_ifbuf
.ends jeldix
