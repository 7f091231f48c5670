* sp: RF return loss and LO-to-RF isolation of Jeldix by .ac, 50 ohm ports
* ---------------------------------------------------------------------------------------------
* sp.sp: RF return loss and LO-to-RF isolation
* ---------------------------------------------------------------------------------------------
.include ip/jeldix.sp
.include benches/sp_body.inc

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.end
