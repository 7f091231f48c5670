* wake_model: wake-up and sleep current of the Verilog-A model (py/modelbench.py)
* ---------------------------------------------------------------------------------------------
* wake_model.sp: wake-up and sleep current of the model
* ---------------------------------------------------------------------------------------------
* jeldix_model.sp is written in the run folder by py/modelbench.py
.csparam vdd={vdd}
.include jeldix_model.sp
.include benches/bench_iref.inc
Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Ven ens 0 dc 0 pulse(0 {vdd} 2u 100p 100p 10u 20u)
Ren ens pin_en 1k
Vrf rfs 0 0
Rrf rfs pin_rf 50
Vlo los 0 0
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
.save i(vam_vdd) i(vam_iref) v(pin_iref)
.option method=gear
.tran 0.1n 4u 0 1n
.control
run
meas tran i_vdd_a avg i(vam_vdd) from=1.8u to=2u
meas tran i_iref_a avg i(vam_iref) from=1.8u to=2u
meas tran i_set_a avg i(vam_vdd) from=3.8u to=4u
let i_sleep_ua = (i_vdd_a + i_iref_a) * 1e6
echo "i_sleep_ua = $&i_sleep_ua"
let sig = i(vam_vdd)
let tl = vecmax(time * (abs(sig - i_set_a) gt 0.02 * abs(i_set_a)))
let t_wake_ns = (tl - 2u) * 1e9
echo "t_wake_ns = $&t_wake_ns"
let i_set_ma = i_set_a * 1e3
echo "i_set_ma = $&i_set_ma"
.endc
.end
