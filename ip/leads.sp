* ---------------------------------------------------------------------------------------------
* leads.sp: budgeted leads between the core's pins and the rest
* ---------------------------------------------------------------------------------------------
* One TopMetal2 run 8 um wide, lumped as a pi: 1.0 nH, 100 fF and 1.4 ohm per mm
.subckt lead a b vss l=0.1n c=10f
.param rmetal = {1.4*l/1e-9}
XCa a vss cparasitic c={c/2}
Rs  a m   {rmetal}
L1  m b   {l}
XCb b vss cparasitic c={c/2}
.ends lead

* ---- jeldix_leads ---------------------------------------------------------------------------
* Core side, far side, then vss, which has no lead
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
