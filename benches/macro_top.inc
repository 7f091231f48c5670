* ---------------------------------------------------------------------------------------------
* macro_top.inc: jeldix as the drawn macro with its spirals
* ---------------------------------------------------------------------------------------------
* Every off-macro pin keeps the budgeted lead of ip/leads.sp; the blocks' own wiring is the
* macro's extraction.
.include ip/leads.sp
.include ip/lines.sp

.subckt jeldix rf lo ifout en iref vdd vss
Xmacro rf_in lo_in ifout en_in iref vdd_in vss
+ rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle jeldix_macro

* macro pins
XLrf  rf_in  rf  vss lead l=0.15n c=15f
XLlo  lo_in  lo  vss lead l=0.15n c=15f
XLen  en_in  en  vss lead l=0.15n c=15f
XLvdd vdd_in vdd vss lead l=0.15n c=15f

* spiral pins
XLrfa  rfa  rfa_far  vss lead l=0.15n c=15f
XLg1_1 g1_1 g1_1_far vss lead l=0.15n c=15f
XLg1_2 g1_2 g1_2_far vss lead l=0.15n c=15f
XLg1_3 g1_3 g1_3_far vss lead l=0.15n c=15f
XLrft  rft  rft_far  vss lead l=0.15n c=15f
XLloa  loa  loa_far  vss lead l=0.15n c=15f
XLlo_1 lo_1 lo_1_far vss lead l=0.15n c=15f
XLlo_2 lo_2 lo_2_far vss lead l=0.15n c=15f
XLlo_3 lo_3 lo_3_far vss lead l=0.15n c=15f
XLlot  lot  lot_far  vss lead l=0.15n c=15f
XLg2_1 g2_1 g2_1_far vss lead l=0.15n c=15f
XLg2_2 g2_2 g2_2_far vss lead l=0.15n c=15f
XLg2_3 g2_3 g2_3_far vss lead l=0.15n c=15f
XLd1_1 d1_1 d1_1_far vss lead l=0.15n c=15f
XLs2_1 s2_1 s2_1_far vss lead l=0.15n c=15f
XLd1_2 d1_2 d1_2_far vss lead l=0.15n c=15f
XLs2_2 s2_2 s2_2_far vss lead l=0.15n c=15f
XLd1_3 d1_3 d1_3_far vss lead l=0.15n c=15f
XLs2_3 s2_3 s2_3_far vss lead l=0.15n c=15f
XLdl_1 dl_1 dl_1_far vss lead l=0.15n c=15f
XLdl_2 dl_2 dl_2_far vss lead l=0.15n c=15f
XLdl_3 dl_3 dl_3_far vss lead l=0.15n c=15f
XLdle  dle  dle_far  vss lead l=0.15n c=15f

Xlines rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far lot_far
+ g2_1_far g2_2_far g2_3_far d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far vdd vss jeldix_lines
.ends jeldix
