* jeldix: top level of the Jeldix receive down-conversion mixer (not a listed cell).
* RF 6.0-8.5 GHz in, low-side LO 5.35-7.85 GHz at 4 dBm in, 650 MHz IF out into 50 ohm.
* Blocks: jeldix_core (cells, DC blocks, line taps and terminations, bias feeds, IF network,
* enable pull-downs; the part that is drawn), jeldix_leads (the budgeted lead on each core pin),
* jeldix_lines (every inductor, outside the drawn core), jeldix_bias (reference, replica bias,
* enable decode), jeldix_ifbuf (IF source follower).
* Benches .include this file; signoff supplies the listed cells and the kit's models.
*
* Net names (the same in jeldix_core and jeldix_lines):
*   rfa, loa         gate-line inputs, behind the DC blocks Crf and Clo
*   g1_k, lo_k       RF and LO gate-line taps of cell k (k = 1..3)
*   rft, lot         gate-line ends, at the Rt + Ct terminations
*   g2_k             cell k's M2 gate, Lp1 away from lo_k
*   d1_k, s2_k       cell k's joint: M1 drain and M2 source, Lp2 between them
*   dl_k             drain-line tap of cell k (M2 drain); dl_1 is the IF node ifn
*   dle              drain-line far end, at its R-C termination
*   ifb              IF buffer gate, behind the coupling capacitor Cc
*   vgg1, vgg2, vbg, vbuf   bias outputs of jeldix_bias
* Every core pin but vss reaches what it connects to through its lead (jeldix_leads, ip/leads.sp):
* the nets above are the core's side; NAME_far is the far end, at the spiral, the bias block or the
* buffer; rf_core, lo_core, en_core and vdd_core are the core's side of the leads to the macro's
* pins rf, lo, en and vdd.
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
