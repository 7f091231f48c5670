* ground.sp: the sp measurement with the macro's vss behind ground leads
* ---------------------------------------------------------------------------------------------
* ground.sp: the sp bench with vss behind ground leads
* ---------------------------------------------------------------------------------------------
* The n_leads parallel leads are written as the one lead that they make
.param lead_ph=100 lead_ohm=2 n_leads=1
.csparam lead_ph={lead_ph}
.csparam lead_ohm={lead_ohm}
.csparam n_leads={n_leads}

.include ip/jeldix.sp
.include benches/sp_body.inc

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd pin_vss jeldix

* ground leads
Rlead pin_vss vss_lead {lead_ohm/n_leads}
Llead vss_lead 0 {lead_ph*1e-12/n_leads}

.control
op
let vss_rise = v(pin_vss) * 1e3
echo "vss_rise_mv = $&vss_rise"
echo "lead_ph = $&lead_ph"
echo "lead_ohm = $&lead_ohm"
echo "n_leads = $&n_leads"
.endc
.end
