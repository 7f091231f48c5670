* ground.sp: the sp measurement with the macro's vss behind ground leads
* ---------------------------------------------------------------------------------------------
* The run and its figures are benches/sp_body.inc. The macro's vss is its own node, pin_vss,
* tied to the ideal ground (node 0, where the ports, the supply and the bench mirror return) by
* n_leads identical leads of lead_ph and lead_ohm in series, one per vss pin of the drawn core.
* The extraction is capacitance only, so the core's vss is one ideal node and the leads are
* exactly parallel. They are written as the one lead that they make, lead_ph / n_leads in series
* with lead_ohm / n_leads. The ground mesh's own impedance and the mutual inductance between
* leads are not simulated.
* Set the leads with --at lead_ph=100 --at lead_ohm=2 --at n_leads=1 (the defaults below). The
* deck prints them back, and vss_rise_mv, the DC rise of pin_vss from the macro's current.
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
