* jeldix_lines: one line section for the pin table's tests
.subckt jeldix_lines g1 gt vss
+ lg=1.2n
XLg0 g1 gt vss ind_q10 l={lg/2}
.ends jeldix_lines
