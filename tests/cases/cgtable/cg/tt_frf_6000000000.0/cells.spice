* The cells of bench cg
* jeldix_core, extracted by the project
* jeldix_core
.subckt jeldix_core a b
.ends
* jeldix_bias
.subckt jeldix_bias a b
.ends
* jeldix_lines
