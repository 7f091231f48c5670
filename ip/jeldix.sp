* jeldix: top level of the Jeldix receive down-conversion mixer (not a listed cell).
* RF 6.0-8.5 GHz in, low-side LO 5.35-7.85 GHz at 4 dBm in, 650 MHz IF out into 50 ohm.
* Blocks: jeldix_core (cells, DC blocks, line taps and terminations, bias feeds, IF network,
* enable pull-downs; the part that is drawn), jeldix_lines (every inductor, outside the drawn
* core), jeldix_bias (reference, replica bias, enable decode), jeldix_ifbuf (IF source follower).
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
.subckt jeldix rf lo ifout en iref vdd vss
Xcore rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd vss jeldix_core
Xlines rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle vdd jeldix_lines
Xbias iref en vgg1 vgg2 vbuf vbg vdd vss jeldix_bias
Xbuf ifb vbuf en ifout vdd vss jeldix_ifbuf
.ends jeldix
