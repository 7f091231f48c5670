* ------------------------------------------------------------------------------------------------
* leads.sp: budgeted leads between the core's pins and the rest
* ------------------------------------------------------------------------------------------------
* Every lead is a TopMetal2 run 8 um wide over the substrate, lumped as a pi: half its capacitance
* to vss at each end, its inductance and its metal's resistance in series. Per mm of run:
*   L  1.0 nH    partial self-inductance of a straight 8 x 3 um bar (Grover, "Inductance
*                Calculations", the straight conductor of rectangular section): 0.69 nH for
*                0.1 mm, 0.82 nH/mm at 0.2 mm, 1.0 nH/mm at 0.5 mm; rounded up
*   C  100 fF    Magic's TopMetal2-to-substrate rules (ihp-sg13g2-extract.tech): 3.233 aF/um2 of
*                area and 31.175 aF/um of each edge, 88 fF/mm; rounded up
*   R  1.4 ohm   TopMetal2 at 11 mohm/sq, 8 um wide
* Budget: 0.15 nH and 15 fF on every pin (150 um of run), 0.10 nH and 10 fF on the bias block's
* three pins (80 um). That is what the rows tolerate: with 0.20 nH and 20 fF on every pin the LO
* path of each cell (Lp1 and the lead to M2's gate, with the spiral's own capacitance there)
* resonates near the top of the LO band, M2's gate swings past 2 V and cg at 8.5 GHz stops with a
* time step too small (tt); with the runs below cg at 8.5 GHz reads -7.3 dB at tt.
*
* Floorplan estimate of the runs, for the pins as they are drawn (made on the 443 x 128 um core
* with Lp1 = 3 nH and a 45 nH choke, before the ground pins widened the core to 461 um; spirals as
* ind_q10 sizes them, 88-118 um across for 0.5-1.2 nH and 160 um for 3 nH, the choke 207 um; 20 um
* between spirals and from the core; a spiral's two terminals side by side on its face toward the
* core; a pin's run reaches the farthest spiral terminal on its net):
*   south   the RF line in one row: rfa 157, g1_k 84-163, rft 120 um; rf 174 um to the macro
*           edge past that row
*   north   Lp1 x3 nearest (g2_k 170 um), then the drain line with the choke at its west end
*           (dl_1 449, dl_2 312, dl_3 281, dle 250 um), the LO line (lo_k 473, loa 443,
*           lot 454 um), Lp2 x3 (d1_k, s2_k 560 um); every other order tried leaves one group
*           as long
*   west    the bias block against the core (vgg1, vgg2, vbg 80 um), the buffer beside it
*           (ifb 120 um), the macro's lo, en and vdd pins on the macro's west edge (lo 336,
*           en and vdd 110 um)
* Only the south and west runs, ifb and g2_k come within the budget; the north side holds 20 of
* the core's pins and 13 spirals, and no placement of them brings every run under 150 um.
* vss has no lead: the rows take the macro's vss as one ideal node.
.subckt lead a b vss l=0.1n c=10f
.param rmetal = {1.4*l/1e-9}
XCa a vss cparasitic c={c/2}
Rs  a m   {rmetal}
L1  m b   {l}
XCb b vss cparasitic c={c/2}
.ends lead

* Ports: each core pin (core side), then the same pins' far ends in the same order, then vss.
.subckt jeldix_leads rf lo rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg en vdd
+ rf_far lo_far rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far
+ lot_far g2_1_far g2_2_far g2_3_far d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far ifb_far vgg1_far vgg2_far vbg_far en_far vdd_far vss

* ---- macro pins ----
XLrf    rf    rf_far    vss lead l=0.15n c=15f    $ estimated run 174 um
XLlo    lo    lo_far    vss lead l=0.15n c=15f    $ estimated run 336 um
XLen    en    en_far    vss lead l=0.15n c=15f    $ estimated run 110 um
XLvdd   vdd   vdd_far   vss lead l=0.15n c=15f    $ estimated run 110 um

* ---- RF gate line ----
XLrfa   rfa   rfa_far   vss lead l=0.15n c=15f    $ estimated run 157 um
XLg1_1  g1_1  g1_1_far  vss lead l=0.15n c=15f    $ estimated run 163 um
XLg1_2  g1_2  g1_2_far  vss lead l=0.15n c=15f    $ estimated run 84 um
XLg1_3  g1_3  g1_3_far  vss lead l=0.15n c=15f    $ estimated run 163 um
XLrft   rft   rft_far   vss lead l=0.15n c=15f    $ estimated run 120 um

* ---- LO gate line ----
XLloa   loa   loa_far   vss lead l=0.15n c=15f    $ estimated run 443 um
XLlo_1  lo_1  lo_1_far  vss lead l=0.15n c=15f    $ estimated run 473 um
XLlo_2  lo_2  lo_2_far  vss lead l=0.15n c=15f    $ estimated run 473 um
XLlo_3  lo_3  lo_3_far  vss lead l=0.15n c=15f    $ estimated run 473 um
XLlot   lot   lot_far   vss lead l=0.15n c=15f    $ estimated run 454 um

* ---- Lp1 ----
XLg2_1  g2_1  g2_1_far  vss lead l=0.15n c=15f    $ estimated run 170 um
XLg2_2  g2_2  g2_2_far  vss lead l=0.15n c=15f    $ estimated run 170 um
XLg2_3  g2_3  g2_3_far  vss lead l=0.15n c=15f    $ estimated run 170 um

* ---- Lp2 ----
XLd1_1  d1_1  d1_1_far  vss lead l=0.15n c=15f    $ estimated run 560 um
XLs2_1  s2_1  s2_1_far  vss lead l=0.15n c=15f    $ estimated run 560 um
XLd1_2  d1_2  d1_2_far  vss lead l=0.15n c=15f    $ estimated run 560 um
XLs2_2  s2_2  s2_2_far  vss lead l=0.15n c=15f    $ estimated run 560 um
XLd1_3  d1_3  d1_3_far  vss lead l=0.15n c=15f    $ estimated run 560 um
XLs2_3  s2_3  s2_3_far  vss lead l=0.15n c=15f    $ estimated run 560 um

* ---- drain line and choke ----
XLdl_1  dl_1  dl_1_far  vss lead l=0.15n c=15f    $ estimated run 449 um
XLdl_2  dl_2  dl_2_far  vss lead l=0.15n c=15f    $ estimated run 312 um
XLdl_3  dl_3  dl_3_far  vss lead l=0.15n c=15f    $ estimated run 281 um
XLdle   dle   dle_far   vss lead l=0.15n c=15f    $ estimated run 250 um

* ---- bias block and buffer ----
XLifb   ifb   ifb_far   vss lead l=0.15n c=15f    $ estimated run 120 um
XLvgg1  vgg1  vgg1_far  vss lead l=0.10n c=10f    $ estimated run 80 um
XLvgg2  vgg2  vgg2_far  vss lead l=0.10n c=10f    $ estimated run 80 um
XLvbg   vbg   vbg_far   vss lead l=0.10n c=10f    $ estimated run 80 um
.ends jeldix_leads
