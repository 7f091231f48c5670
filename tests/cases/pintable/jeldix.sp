* jeldix: the stand-in's top level for the pin table's tests
.subckt jeldix rf vdd vss
Xcore rf_core g1 vdd_core vss jeldix_core
Xleads rf_core g1 vdd_core
+ rf g1_far vdd vss jeldix_leads
Xlines g1_far gt vss jeldix_lines
.ends jeldix
