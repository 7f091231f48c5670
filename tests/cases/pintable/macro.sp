* jeldix_macro: the stand-in's macro for the pin table's tests
.subckt jeldix_macro rf ifout vdd vss g1
Xcore rf g1 vdd vss jeldix_core
.ends jeldix_macro
