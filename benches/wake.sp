* wake: wake-up time of Jeldix from en rising, against the .op with en high; see wake_body.inc
* ---------------------------------------------------------------------------------------------
* wake.sp: wake-up time from en rising
* ---------------------------------------------------------------------------------------------
.include ip/jeldix.sp
.include benches/wake_body.inc
.end
