* jeldix_ifbuf: AC-coupled source-follower IF buffer, 650 MHz into 50 ohm.
*
* ifb    follower gate; the core's Cc brings the IF here and its R_bg feeds the DC bias (vbg)
* vbuf   sink bias: gate and drain of the bias block's diode, sg13_lv_nmos w=10u l=0.5u ng=5
*        carrying 50 uA; the sink below is K = 140 of those at the same 2 um finger and length
* en     vdd = on, 0 = sleep (static CMOS input)
* ifout  AC-coupled output into the 50 ohm load
*
* Follower gain into G_L = 20 mS (50 ohm): Av = gm / (G_L + gm + gmb + gds_f + G_sink). At tt
* gm is about 100 mS, gmb 10 mS and gds_f 7 mS; the switch XMSW cascodes the sink, so G_sink is
* well under 1 mS, and Av is about -2.5 dB. The kit's body effect is weak here (gmb/gm about
* 0.1 at Vsb 0.68 V).
.subckt jeldix_ifbuf ifb vbuf en ifout vdd vss

* Follower. About 100 mS at 7.2 mA (gm/Id about 14) needs a wide device in moderate inversion:
* 1200 um gives 0.1 dB over 960 um at equal current. L = 0.2 um rather than 0.13 um cuts the
* loss to its own gds at Vds = Vgs = 0.52 V (+0.15 dB). Input capacitance 0.95 pF: it loads
* the IF node through Cc and is resonated there, so the gain from the IF node stops rising
* beyond this width. 2 um fingers keep the gate resistance low; rfmode=1 for the gate and
* substrate network at 650 MHz. Drain at vdd: Vds = Vgs, saturated at every corner.
XMF vdd ifb src vss sg13_lv_nmos w=1200u l=0.2u ng=600 rfmode=1

* Enable switch in series with the sink, gate at vdd when on. Two jobs:
* - sleep: with the sink's and the follower's gates at vss the two-device stack leaked 6.2 uA at
*   ff_hot (the source sat at 23 mV, so the follower saw Vgs = 0 and Vds = 1.32 V); a third
*   device off in the stack cuts that to well under 1 uA.
* - on: it sits at the edge of saturation (Vds 0.23 V, Vdsat 0.24 V at tt) and shields the
*   sink's drain from the source swing. A bare sink loaded the source with its gds (3 mS) and,
*   through its Cgd into the high-impedance vbuf node, with about 9 mS more: -3.14 dB at 8.1 mA
*   (-2.71 dB with 10 pF on vbuf). Shielded: -2.52 dB at 7.2 mA, and vbuf needs no decoupling.
* 200 um: 400 um gains nothing; 100 um cuts the sink's margin at ss_cold (Vds 0.30 V against a
* Vdsat of 0.13 V here) from 0.17 V to 0.10 V.
XMSW src enbb snk vss sg13_lv_nmos w=200u l=0.13u ng=100

* Current sink, K = 140 copies of the bias diode (2 um fingers, l = 0.5 um): 7.0 mA by ratio,
* 7.2 mA at tt (its Vds is 0.46 V against the diode's 0.40 V); 7.2 mA keeps under the 8 mA
* budget with margin. Its gate adds about 3.8 pF to vbuf (30 ns of the 50 uA reference at wake-up).
XMS snk vbuf vss vss sg13_lv_nmos w=1400u l=0.5u ng=700

* Output coupling, 30 pF: 8.2 ohm in series with the 50 ohm load at 650 MHz, 0.1 dB better than
* the 20 pF floor and 0.03 dB short of 40 pF. Bottom plate (MINUS) on ifout, the 50 ohm side,
* where its substrate capacitance does no harm.
XCO src ifout cap_cmim w=141.42u l=141.42u

* Enable decode: en -> enb -> enbb.
* enb high (sleep) pulls the sink's gate, vbuf, to vss through XMPD; the core pulls vbg, and with
* it ifb through R_bg, to vss. enbb high (on) holds the switch's gate at vdd. The 2 pF on enbb
* keeps that gate still at 650 MHz against the switch's Cgs (a bare inverter output cost 0.2 dB).
* Minimum inverters; XMIP2 at 2 um charges enbb (2.7 pF) to 90% in 13 ns at ss_cold. XMPD
* empties vbuf's 3.8 pF to 10% in 7 ns and leaks nanoamps from the 50 uA diode when off.
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP2 enbb enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMIN2 enbb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XCG enbb vss cap_cmim w=36.51u l=36.51u
XMPD vbuf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Estimated wire loads until the block is drawn: ifb runs from the core's Cc to a 1200 um gate
* bus; src joins the follower's source strips, the switch and Cout's top plate; snk joins the
* switch to the 1400 um sink.
XCW1 ifb vss cparasitic c=25f
XCW2 src vss cparasitic c=100f
XCW3 snk vss cparasitic c=60f
.ends jeldix_ifbuf
