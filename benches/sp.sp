* sp: RF return loss and LO-to-RF isolation of Jeldix by .ac, 50 ohm ports
* The LO port is at DC bias with no LO signal (its source sits at 0 V behind 50 ohm; the DC
* block inside keeps the LO line at vgg2). en high through 1 kohm, iref from the bench mirror,
* IF into 50 ohm. Each 50 ohm port is driven by a source of 1 V AC behind 50 ohm, whose incident
* wave at the pin is 0.5 V:
*   S11 (rf)    = 2 v(pin_rf) - 1   with the RF source on;  rl_rf_db = -20 log|S11|
*   S(rf, lo)   = 2 v(pin_rf)       with the LO source on;  iso_lo_rf_db = -20 log|S(rf, lo)|
* Prints rl_rf_db (worst over 6.0-8.5 GHz), iso_lo_rf_db (worst over 5.35-7.85 GHz), and the
* reference pin's voltage against the bench mirror's compliance (exits non-zero beyond it).
* Writes sp_s11.txt and sp_iso.txt (frequency, then the quantity in dB: rl = -20 log|S11| and
* iso = -20 log|S(rf, lo)| over 5.35-8.5 GHz) for the datasheet's plot (py/plot_datasheet.py).
* The run is benches/sp_body.inc, shared with benches/ground.sp; here vss is the ideal ground.
.include ip/jeldix.sp
.include benches/sp_body.inc

Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.end
