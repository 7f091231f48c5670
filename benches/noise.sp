* noise: output noise of Jeldix at the IF at frozen LO phases, for the noise-figure estimate
* ---------------------------------------------------------------------------------------------
* noise.sp: output noise at frozen LO phases
* ---------------------------------------------------------------------------------------------
* An estimate, no sign-off row. The default solver is kept because KLU breaks .noise
* A DC source between each LO tap and M2's gate lead freezes one LO phase
.param flo=6.35e9
.param fif=650e6
.param plo_dbm=4
.param nph=16
.param vlo={2*sqrt(100*1e-3*10**(plo_dbm/10))}
.csparam flo={flo}
.csparam fif={fif}
.csparam nph={nph}
.csparam vdd={vdd}

* ip/jeldix.sp's top level, with g2_k split by the frozen-LO sources Vph1-3
Xcore pin_rf_core pin_lo_core rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg pin_en_core pin_vdd_core 0
+ jeldix_core
Xleads pin_rf_core pin_lo_core rfa g1_1 g1_2 g1_3 rft loa lo_1 lo_2 lo_3 lot g2_1 g2_2 g2_3
+ d1_1 s2_1 d1_2 s2_2 d1_3 s2_3 dl_1 dl_2 dl_3 dle ifb vgg1 vgg2 vbg pin_en_core pin_vdd_core
+ pin_rf pin_lo rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far
+ lot_far g2_1_far g2_2_far g2_3_far d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far ifb_far vgg1_far vgg2_far vbg_far pin_en pin_vdd 0
+ jeldix_leads
Xlines rfa_far g1_1_far g1_2_far g1_3_far rft_far loa_far lo_1_far lo_2_far lo_3_far lot_far
+ g2l_1 g2l_2 g2l_3 d1_1_far s2_1_far d1_2_far s2_2_far d1_3_far s2_3_far
+ dl_1_far dl_2_far dl_3_far dle_far pin_vdd 0 jeldix_lines
Xbias pin_iref pin_en vgg1_far vgg2_far vbuf vbg_far pin_vdd 0 jeldix_bias
Xbuf ifb_far vbuf pin_en pin_ifout pin_vdd 0 jeldix_ifbuf
Vph1 g2_1_far g2l_1 dc 0
Vph2 g2_2_far g2l_2 dc 0
Vph3 g2_3_far g2l_3 dc 0

Vsup pin_vdd 0 {vdd}
Iref 0 pin_iref dc 50u
Ven pin_en 0 {vdd}
Vrf rfs 0 dc 0 ac 1
Rrf rfs pin_rf 50
Blo los 0 v = {vlo} * min(time / 1n, 1) * sin(2 * pi * {flo} * time)
Rlo los pin_lo 50
Rload pin_ifout 0 50
* simulation temperature, isolated node
Btemp tsim_c 0 v = temper

.option method=trap reltol=1e-3
.tran 2.5p 8n 0 2.5p

.control
run
meas tran tsim avg v(tsim_c) from=0 to=8n
echo "temp_c = $&tsim"
let tper = 1 / $&flo
let t1 = 8n - tper
meas tran m1 avg v(g2_1) from=$&t1 to=8n
meas tran m2 avg v(g2_2) from=$&t1 to=8n
meas tran m3 avg v(g2_3) from=$&t1 to=8n
let amp1 = 0
let amp2 = 0
let amp3 = 0
* the LO's offsets at the gates, phase by phase
let np = $&nph
let ph1 = vector(np)
let ph2 = vector(np)
let ph3 = vector(np)
let k = 0
while k < np
  let tk = t1 + k * tper / np
  meas tran a1 find v(g2_1) at=$&tk
  meas tran a2 find v(g2_2) at=$&tk
  meas tran a3 find v(g2_3) at=$&tk
  let ph1[k] = a1 - m1
  let ph2[k] = a2 - m2
  let ph3[k] = a3 - m3
  let k = k + 1
end
let swing1 = vecmax(ph1) - vecmin(ph1)
let swing2 = vecmax(ph2) - vecmin(ph2)
let swing3 = vecmax(ph3) - vecmin(ph3)
echo "lo_g2_pp_1_v = $&swing1"
echo "lo_g2_pp_2_v = $&swing2"
echo "lo_g2_pp_3_v = $&swing3"
* frozen phases, .noise at the IF (the LO source reads 0 V at time 0)
set tplot = $curplot
echo "# k v_ph1 v_ph2 v_ph3 s_out s_rrf s_rlo s_rload (V; V^2/Hz at ifout, 650 MHz)" > noise_phases.txt
set kk = 0
set npv = $&np
while $kk < $npv
  setplot $tplot
  let x1 = ph1[$kk]
  let x2 = ph2[$kk]
  let x3 = ph3[$kk]
  set x1 = $&x1
  set x2 = $&x2
  set x3 = $&x3
  alter vph1 dc = $x1
  alter vph2 dc = $x2
  alter vph3 dc = $x3
  noise v(pin_ifout) vrf lin 1 $&fif $&fif 1
  let s_out = onoise_spectrum ^ 2
  let s_rrf = onoise_rrf ^ 2
  let s_rlo = onoise_rlo ^ 2
  let s_rload = onoise_rload ^ 2
  echo "$kk $x1 $x2 $x3 $&s_out $&s_rrf $&s_rlo $&s_rload" >> noise_phases.txt
  let kn = $kk + 1
  set kk = $&kn
end
.endc
.end
