* stab: stability of the inductive positive feedback (post: py/ringdown.py)
* Kicked and unkicked runs with identical sources: a 20 ps current pulse of 1 mA into one cell's
* joint (M1 drain, xdut.d1_k) at t = 3 ns, one joint per run, and a run with every kick at zero.
* Both at DC bias (LO idle) and with the LO on (4 dBm at 6.35 GHz from 50 ohm, ramped over 1 ns:
* at each LO crest M1 saturates and M2's gm peaks, where the feedback's negative resistance is
* largest). RF idle behind 50 ohm, IF into 50 ohm, en high, iref from the bench mirror.
* Time steps <= 2 ps, trapezoidal integration (no numerical damping to hide a ring). Each run
* writes the three joints' voltages, linearized at 2 ps, to stab_<lo>_<k>.txt (lo = 0 at DC
* bias, 1 with the LO on; k = 0: no kick);
* py/ringdown.py takes kicked minus unkicked, band-passes it 1-40 GHz and prints
*   ring_decay_db  the worst over kicks and states of 20 log(peak 0.2-1.2 ns / peak 4-5 ns)
*   ring_late_db   the same against 14-15 ns after the kick
*   ring_trend_db  20 log(peak 4-5 ns / peak 14-15 ns), worst: negative when the ring grows
.param flo=6.35e9
.param plo_dbm=4
.param vlo={2*sqrt(100*1e-3*10**(plo_dbm/10))}
.param lo_on=0
.param kick1=0
.param kick2=0
.param kick3=0
.param t_kick=3n
.csparam vdd={vdd}
.csparam t_kick={t_kick}

.include ip/jeldix.sp
.include benches/bench_iref.inc

Vsup vsup 0 {vdd}
Vam_vdd vsup pin_vdd 0
Vrsup vrsup 0 {vdd}
Xiref irefm vrsup bench_iref
Vam_iref irefm pin_iref 0
Ven ens 0 {vdd}
Ren ens pin_en 1k
Vrf rfs 0 0
Rrf rfs pin_rf 50
Blo los 0 v = {lo_on * vlo} * min(time / 1n, 1) * sin(2 * pi * {flo} * time)
Rlo los pin_lo 50
Rload pin_ifout 0 50
Xdut pin_rf pin_lo pin_ifout pin_en pin_iref pin_vdd 0 jeldix
* the kicks: 20 ps, 1 mA (20 fC) into each joint, from vss
Ik1 0 xdut.d1_1 pulse(0 {kick1} {t_kick} 1p 1p 20p 1)
Ik2 0 xdut.d1_2 pulse(0 {kick2} {t_kick} 1p 1p 20p 1)
Ik3 0 xdut.d1_3 pulse(0 {kick3} {t_kick} 1p 1p 20p 1)

.option method=trap reltol=1e-4
.save v(xdut.d1_1) v(xdut.d1_2) v(xdut.d1_3)
.tran 2p 18.5n 0 2p

.control
set wr_singlescale
set wr_vecnames
echo "t_kick = $&t_kick" > stab_meta.txt
op
let iref_pin_v = v(pin_iref)
echo "iref_pin_v = $&iref_pin_v"
* DC bias (lo = 0), then the LO on (lo = 1); in each, no kick (k = 0) and a kick into each joint
foreach lo 0 1
  foreach k 0 1 2 3
    alterparam lo_on = $lo
    alterparam kick1 = 0
    alterparam kick2 = 0
    alterparam kick3 = 0
    if $k = 1
      alterparam kick1 = 1m
    end
    if $k = 2
      alterparam kick2 = 1m
    end
    if $k = 3
      alterparam kick3 = 1m
    end
    reset
    run
    linearize v(xdut.d1_1) v(xdut.d1_2) v(xdut.d1_3)
    set fn = stab_{$lo}_{$k}.txt
    wrdata $fn v(xdut.d1_1) v(xdut.d1_2) v(xdut.d1_3)
    destroy all
  end
end
.endc
.end
