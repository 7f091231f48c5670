* pd: power-down current of Jeldix (en low), delivered into vdd and iref; see pd_body.inc
* ---------------------------------------------------------------------------------------------
* pd.sp: power-down current
* ---------------------------------------------------------------------------------------------
.include ip/jeldix.sp
.include benches/pd_body.inc
.end
