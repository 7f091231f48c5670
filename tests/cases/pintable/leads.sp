* jeldix_leads: unequal budgets for the pin table's tests
.subckt lead a b vss l=0.1n c=10f
L1 a b {l}
.ends lead
.subckt jeldix_leads rf g1 vdd
+ rf_far g1_far vdd_far vss
XLrf  rf  rf_far  vss lead l=0.20n c=20f    $ inline comment
XLg1  g1  g1_far  vss lead l=0.35n c=7f
XLvdd vdd vdd_far vss lead l=150p c=0.03p
.ends jeldix_leads
