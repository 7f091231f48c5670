* jeldix_core: a three-port stand-in for the pin table's tests
.subckt jeldix_core rf g1 vdd vss wtg=1u
XC1 rf g1 cap_cmim w={wtg} l={wtg}
.ends jeldix_core
