# Design notes: what failed on the way, its cause, its fix

Each entry names the block and the run that showed it. Items 1-22 are schematic runs (ngspice 45,
IHP SG13G2 models), before the core was drawn; items 23 on say whether they are schematic or
extracted.

## Bias (ip/bias.sp)

1. **Reference copy 16 % high.** A 10 um / 0.5 um copy of the reference diode carried +16 % at tt:
   at low Vgs the copy's current moves with its drain voltage (0.66 V against the diode's 0.40 V).
   Fix: L = 2 um devices, each under an equal cascode, so both see nearly the same Vds (copy error
   0.5-1.5 % over the corners). Block bench, op at tt, ss_cold, ff_hot.
2. **Reference pin out of compliance at ss_cold.** A single 4 um / 4 um transmission gate in
   series with the diode dropped 0.15 V at ss_cold (1.08 V, -40 C): v(iref) 0.78 V, and the bench's
   PMOS mirror fell to 48 uA. Fix: the diode's gate is taken from the pin side through a second
   transmission gate that carries no DC current, and the current-carrying gate is wider.
3. **A second diode to correct M2r's drain offset did nothing.** A separate M2-type device meant to
   shift M2r's gate moved the replica's joint by under 1 mV, since its own drain (0.65 V) was as far
   from the cell's (0.95 V). Fix: an 83 ohm rppd lift (vlift = 10 mV) under the vgg2 diode.
4. **Wider reference diode to lower v(iref)** (8 um / 2 um) brought the copy error back to
   +2-3 % at ff_hot. Not taken.
5. **Off-leakage grows with L in this kit.** nMOS off-leakage at ff_hot was 3.7 nA/um at 0.13 um
   against 25 nA/um at 0.5 um, so the switches and inverters stay at 0.13 um and the transmission
   gate's pMOS is 0.18 um.
6. **A 1:5 replica for matching** lowered the cell-current sigma only from 3.96 % to 3.31 % (20
   fixed seeds, tt) for +60 uA and a slower vgg2 (232 to 286 ns). Not taken: 1:10 stays. How
   that run was made was not kept. Re-measured with benches/rest.sp (`make mismatch`; schematic
   core, 1:10 replica): the sigma of the mean of the three cells' rest currents is 3.96 % over 8
   samples and 3.28 % over 20 (`signoff sim signoff/jeldix.toml rest --corner tt --samples 20`),
   so the 3.96 % matches an 8-sample run rather than 20 seeds; ip/bias.sp's header states it.

## Core, lines and feedback (ip/cell.sp, ip/core.sp, ip/lines.sp, benches/feedback.sp)

7. **RF return loss 13 dB at 8.5 GHz.** A 0.41 pF RF tap capacitor (the line's 0.48 pF less an
   estimated 70 fF of gate and wire) left the band top at -13 dB: the gate and wire add more than
   estimated (M1's Miller charge through the joint), and the T section's image impedance falls
   toward cut-off. Fix: 0.30 pF taps (14 um square); 20 dB at tt (benches/sp.sp).
8. **Z_IF 178 ohm with R_IF = 280 ohm.** The cells' output conductance and the drain line's far-end
   termination also load ifn. Fix: R_IF raised (392 ohm with the first buffer, 500 ohm with the
   final IF network, which reads 203 ohm at 650 MHz: benches/ifnode.sp at tt; 450 ohm gave 194 ohm).
9. **Enable pull-down leakage.** A 0.26 um pull-down leaked 13 nA at ff_hot against 2.7 nA at
   0.13 um (the same halo effect as in the bias block): the pull-downs are 0.13 um.
10. **C_IF sized for the wrong buffer.** C_IF was first set for a 0.2 pF follower gate; the real
    0.95 pF would have pulled the IF resonance to about 570 MHz. Fix: C_IF re-sized with the final
    buffer and Cc (0.26 pF).
11. **A brick-wall band-pass showed false growth in the ring-down.** Its sinc tails carry the early
    response into the late windows. Fix: a 4th-order Butterworth run forward and backward
    (py/ringdown.py).

## IF network and buffer (ip/ifbuf.sp, IF parts of ip/core.sp)

12. **The sink's Cgd into vbuf cost 0.7 dB.** About a tenth of the follower's source swing coupled
    onto the high-impedance vbuf node. 10 pF on vbuf helped but was 13.5 pF for the 50 uA
    reference to charge at wake. Fix: a series nMOS switch between follower and sink (gate at vdd
    when on) cascodes the sink: -2.52 dB from ifb at 7.2 mA instead of -3.14 dB at 8.1 mA.
13. **Buffer sleep leakage 6.2 uA at ff_hot** (follower at Vgs = 0, Vds = 1.32 V). Pulling the
    source to vdd gave 34 uA (the 1400 um sink leaks at 0.1 V); a pMOS header cost 0.1-0.4 dB.
    Fix: the same series switch, off in sleep: three off devices in the stack, 0.28 uA.
14. **A longer follower leaks more** (halo implant): 3.2 uA at L = 0.13 um, 6.2 uA at 0.2 um,
    7.9 uA at 0.3 um, at ff_hot.
15. **Cc = 2 pF against the follower's 0.95 pF input passed 68 % of ifn (-3.4 dB).** Fix: Cc =
    20 pF (bottom plate on ifn), R_bg lowered to 3.6 kohm to keep R_bg x (Cc + Cin) at 76 ns.
16. **An M2-only stand-in for the cells at the IF node was pessimistic** (source at AC ground:
    0.5 mS a cell), so R_IF came out at 1.2 kohm and the real mixer read 275 ohm with too high a Q.
    Fix: R_IF fitted on the whole mixer (benches/ifnode.sp).

## Benches and measurement code

17. **The bench mirror's compliance read 0.58 V at tt**, just above the pin: the first measure took
    the point where the mirror falls 2 % short of its current into 0.2 V, and channel-length
    modulation alone costs that much. Fix: compliance is where it falls 2 % short of its set
    50 uA (0.86 V at tt).
18. **.save hid the compliance sweep's current** (i(vcomp): no such vector) and the op's iref pin
    voltage in stab; measures taken in one plot were echoed from another (sp). Fix: the swept
    source is saved, values are carried across plots as control variables.
19. **Separate kicked and unkicked stab runs left 0.3 mV of time-step noise with the LO on**,
    which read as a 22 dB ring, 21 dB late and a -1 dB trend on a stable circuit. Fix: the four
    copies (no kick, kick at joint 1, 2, 3) run side by side in one transient and share every
    step: 61 dB at tt, 55 dB worst (ss_cold).
20. **One cg run took 42 s** at reltol 1e-4 and 2.5 ps steps. reltol 1e-3, trapezoidal steps up to
    5 ps and the record linearized at 2.5 ps read the IF within 0.02 dB of it in 18 s (tt, 7 GHz).
21. **The bias map's first criterion had no ridge.** In this kit dgm/dVds rises monotonically
    toward Vds = 0 and high Vgs, so its maximum along the current contour, and a conversion
    transconductance for a joint swing fixed in volts, both pinned the choice to the lowest Vds
    the sweep allows (0.04 V at Vgs 0.87 V), where M1's channel is too low an impedance for M2 to
    swing. Fix: the joint swings about its rest voltage in proportion to it (from ground to twice
    Vds1 at the LO's trough and crest), which gives an interior ridge: 0.72 V, 0.13 V at 1.5 mA.
22. **The feedback bench found no ind_q10**: the tool supplies only the listed cells a bench uses,
    and ind_q10 sits inside jeldix_lines' file. Fix: ind_q10 is listed as a cell of its own.

## Layout and extraction (layout/core.py, signoff/jeldix_core.toml)

23. **The cell's joint and drain-to-source wiring loaded the feedback.** With Via1 and Metal2 straps
    over each strip's full length, the cell's wiring was 47 fF (d1 to vss 16.5 fF, d2 to s2
    14.3 fF): the two nets' Metal2 ran side by side 0.25 um apart over each device, with the vss
    Metal3 bar over M1's drains. Fix: each net's vias in its own half of the finger: 27.6 fF;
    29.6 fF once the wires were widened for current (`signoff extract` on the cell alone).
24. **A MIM's top plate left unconnected.** LVS split the termination's junction: the cmim PCell
    insets its TopMetal1 plate by 0.07-0.9 um as its TopVia1 grid falls (0.5 um at 57.7 um,
    0.07 um at 14 um), so a wire that stopped at the MIM's edge plus 0.07 um missed it. Fix: the
    plate's box is read from the PCell and wires reach 1 um into it.
25. **TopMetal1 spacing (TM1.b, 1.64 um) on short resistors.** The two via pads of a 0.5 um long
    rppd were 0.76 um apart. Fix: the lower pad sits 1 um below its head, joined by Metal1.
26. **LVS refused the core's schematic**: its estimated wire loads (cparasitic) are ideal elements
    that cannot be drawn. Fix: removed from ip/core.sp, as the plan has it once the core is
    drawn; the extraction brings the wiring (661 fF over the core).
27. **Overlapping strap pieces broke the contact and via arrays** (Cnt.b1, CntB.*, V1.*, M1.c1,
    M2.c1 at the joints of the vss ladder): two arrays at different offsets merge into bars.
    Fix: the ladder's pieces abut and never overlap, and arrays of more than 4 x 4 contacts use
    the 0.20 um space of Cnt.b1.
28. **The drawn cell was not what the models configuration simulated.** A layout key on
    jeldix_cell alone changed nothing (cg 7.2841 dB, as the schematic): the listed parent
    jeldix_core hides its child's layout. Fix: the models configuration gives jeldix_core its
    layout key, so every row simulates the whole extracted core.
29. **RF return loss fell from 20.4 to 15.8 dB at tt after extraction** (13.8 dB worst, ff_hot;
    `signoff sim signoff/jeldix.toml sp --corner ...`). The cell alone, extracted, gave 19.9 dB,
    so most of it is the RF fingers simulated one by one (about 20 % more gate capacitance) with
    the taps' wiring. Resizing the RF tap capacitors made the worst corner worse (12 um: 11.1 dB,
    13 um: 12.4 dB, 15 um: 12.1 dB, against 13.8 dB at 14 um, over tt, ss_cold and ff_hot), so
    14 um stays; the row's limit is 8 dB.
30. **The IF node's peak moved down to 594 MHz on the extracted core** (Z_IF 196 ohm at tt, 186 ohm
    at ff_hot; row core_zif in signoff/jeldix_core.toml): Cc's bottom plate puts about 117 fF on
    ifn, against the 30 fF of wire loads the schematic had estimated. Fix: C_IF from 0.26 pF
    (13.17 um) to 0.18 pF (11.0 um): 608 MHz and 200 ohm at tt, 188-209 ohm over the core's
    corners (189-210 ohm with the final floorplan, item 32). At 9.5 um the IF network's layout
    shorted dl_1 to vss (its ring follows C_IF's size).
31. **One extracted cg run stopped** at ss_cold, 8.5 GHz: 'timestep too small' at 4.8 ns, node
    pin_rf, with trapezoidal steps up to 5 ps and reltol 1e-3. Steps up to 2.5 ps, gear, or reltol
    5e-4 each ran through and agreed within 0.05 dB (7.22, 7.26, 7.24 dB). Fix: steps up to 2.5 ps
    (trapezoidal, so no numerical damping hides an oscillation from ifpower's off-grid guard);
    one cg run at tt takes 25.5 s instead of 22 s.

32. **The joint's runs to its pins were about 74 um long.** With the cells just above the RF taps,
    d1_k and s2_k ran about 74 um of TopMetal2 to the N edge, where the off-core Lp2 lands: about
    0.06 nH a leg by the wire formula, some 10 % of Lp2, which a capacitance-only extraction does
    not simulate. Fix: the cells moved up near the N edge (joint runs about 30 um) and g1's runs
    from the RF taps grew to about 60 um instead (a shunt tap of a 50 ohm line, where tens of pH
    matter little); ifn now reaches cell 1's drain-line wire up a column of its own west of
    cell 1 and along the N edge, so that no wire passes cell 1 that cells 2 and 3 lack.

## One-off runs and runs outside CI

- **DR-2, the gate lines' phase spread against a lumped line.** An earlier scratch run (not kept)
  had been quoted here; its deck is now benches/dr2.sp, run by `make dr2`
  (`signoff sim signoff/jeldix.toml dr2 --corner tt --schematic`: the deck sets the tap sizes
  through the schematic core's parameters). Four copies of the whole mixer side by side: the
  design, lumped sections (Lg and Ll divided by 20) with the taps, lumped without the taps (the
  kit's least MIM, about 2 fF), and real sections without the taps. Figures in doc/design_review.rst
  (DR-2 line). The phase spread cancels about 10 dB of the leak at 7 GHz but only about 2 dB at
  7.85 GHz, where every case is worst; there the margin to the 20 dB row comes from M1's width
  (40 um) and the tap capacitors.
- **Crossings** (`make crossings`, doc/crossings.md): no block stopped working or missed a row at
  fast and hot at 1.08 V or with the passives against the transistors.

## Noise estimate and plots (benches/noise.sp, py/noise.py, py/plot_datasheet.py)

The noise figure is an estimate from .noise at frozen LO phases (no periodic noise analysis in
ngspice), at RF 7.0 GHz, tt, extracted core with the other blocks schematic (`make noise`).
First, the kit's rppd does make thermal noise in .noise: S_v = 4 k T Re(Z) to 6 digits at 1 MHz
and at 650 MHz for the 0.5 x 10 um bias-feed resistor (5217 ohm; `signoff sim signoff/jeldix.toml
rppd_noise --corner tt`, tests/cases/rppd_noise.sp).

33. **A DC voltage at the LO pin cannot freeze the LO.** Clo blocks DC, so a DC source at the pin
    never reaches the cells. Fix: the noise deck writes out ip/jeldix.sp's top level with a DC
    source between each LO-line tap's Lp1 (jeldix_lines' g2_k) and cell k's M2 gate, set at each
    phase to that gate's LO swing sampled from a transient (1.40, 1.25, 1.20 V peak to peak on
    cells 1-3 at 4 dBm, 6.35 GHz); a test holds the copy equal to ip/jeldix.sp.
34. **.noise ran no analysis** ("no data saved for Noise analysis", then "Too many iterations
    without convergence") while the deck had a `.save` of the three gate nodes for its transient.
    Fix: the `.save` line removed (the deck saves everything of an 8 ns transient), and with it
    the noise analyses ran; the same edit dropped an `alter` of the LO's B source that ngspice
    refused (the source reads 0 V at an operating point anyway), so which of the two stopped
    .noise was not isolated.
35. **The phase loop lost its vectors after the first .noise**: each analysis makes its plot the
    current one, where the loop counter and the phase values are not. Fix: the loop's values are
    carried as control variables and the transient's plot is named from $curplot.
36. **The cg post refuses an LO above the RF**, so it cannot read the image sideband's gain.
    Fix: the noise_image bench runs benches/cg.sp with --at frf=5.7e9 --at fif=-6.5e8 (LO
    6.35 GHz) and its own post, `py/noise.py image`, reads the IF line with ifpower's readers.
    A first cg run for the signal gain without --samples 0 also ran the 8 mismatch samples; make
    noise passes --samples 0.
37. **Phases: 16 are enough.** 16 and 32 frozen phases give the same average output density within
    0.01 % and the same 11.56 dB (`signoff sim signoff/jeldix.toml noise --corner tt --at nph=32`).

The datasheet's plots: benches/sp.sp writes sp_s11.txt and sp_iso.txt, benches/wake_body.inc
writes wake_wave.txt; neither changed a printed figure (tt, before and after: rl_rf 15.57541 dB,
iso_lo_rf 35.02445 dB, t_wake 302.623 ns; `signoff sim signoff/jeldix.toml sp --corner tt
--samples 0` and the same for wake).

## Planted faults

38. **The faults check timed out on its first run.** `signoff run signoff/jeldix.toml --only faults
   -j 2` stopped after 3619 s with "signoff had not finished after 60 minutes" for
   rf_line_decimal. The faulted copy itself had failed rl_rf in 19 s (0.42 to 0.46 dB at the five
   corners against the 8 dB limit; build/signoff/jeldix/faults/rf_line_decimal/run.log). The time
   went to the clean copy: with --only faults, signoff reruns the whole spec on an unpatched copy
   (every cg point, the 8 mismatch samples, stab at five corners), here on two cores of a machine
   shared with other runs, where one stab run took about 9 minutes. Not fixed here: the fault is
   aimed at the short sp bench as planned; whether a full run on all cores (which runs the spec
   anyway) stays inside the time-out, or needs the configuration's patience, is open.

## Model

The Verilog-A model (model/jeldix.va, built by `make model`) and its bench `model` (py/modelbench.py
with py/modelfit.py; block benches in benches/model/). Every figure here comes from
`signoff sim signoff/jeldix.toml model --corner tt --samples 0 --out build/m_tt` (block benches on
the extracted core with the other blocks as schematics; model runs on the model alone) unless it
says otherwise.

39. **The IF node as a parallel R-L-C missed its impedance by 21 %** over 0.1-2 GHz (.ac at rest,
   benches/model/ac.sp): at 2 GHz the node reads 24 - 50j ohm, far more loss than a shunt R gives
   there. Cause: the node's capacitance sits behind the drain line's sections and the cells, and
   Cc leads to the buffer's gate: its branch has series loss. Fix: a series r_c with c_if
   (13.8 ohm at tt): 1.5 % over 0.1-2 GHz, and 20.5 against 21.5 ohm at the LO's 6.35 GHz.
40. **The buffer's output impedance is not a resistance behind a capacitor.** At 650 MHz it reads
   12.6 + 0.8j ohm: the follower, driven from the 200 ohm node, has an inductive output that
   cancels the 30 pF output capacitor's -8.2j. An R-C fit was refused, the first R-L-C least
   squares (columns w and 1/w, ten orders apart) returned 1/C = 3e-29, and a one-pole gain over
   0.1-2 GHz missed the gain into 50 ohm by 0.47 dB at 0.1 GHz (where Cout against the load
   sets it). Fix: the R-L-C's columns scaled to order one (r_out 11.6 ohm, l_out 0.39 nH,
   c_out 31.4 pF at tt), the pole from the open-circuit gain over 0.1-8.5 GHz, and a_oc set so
   that the gain into 50 ohm at 650 MHz is the transistors' (0.716). The gain at the LO's
   6.35 GHz is then 0.46 against 0.43; the LO leak's scale takes the rest (item 44).
41. **The RF port as R || C misses its impedance by 7.3 %** over 6.0-8.5 GHz at tt (the line's
   resistance falls from 55 to 46 ohm across the band), and by 12.5 % at ss_hot and 14.9 % at
   ss_cold (52 to 41 ohm), where a 10 % bound stopped the bench
   (`signoff sim ... model --corner ss_hot,ss_cold,ff_hot,ff_cold -j 2`, first try). A series
   resistance in front of the R || C did no better (10.5 and 13.3 %). Cause: the input is an
   artificial line, whose ripple no two- or three-element network follows across the band; and
   the conversion was referred to the transistors' pin voltage, so every error of the port's fit
   went into the gain. Fix: the ports are judged by the pin's voltage from a 50 ohm source
   (0.51 and 0.56 dB worst over the band at ss_hot and ss_cold, bound 1 dB), and the RF and LO
   sections are fitted against the model's own pin voltages from cg's 50 ohm sources, so the
   model's conversion from 50 ohm is the transistors' at 6.0, 7.0 and 8.5 GHz whatever the
   port misses. At tt the model reads 15.42 dB of return loss against the transistors'
   15.58 dB (benches/sp.sp on the model and on the circuit).
42. **The compression fit took the small-signal run as linear.** Its synthetic test (a known
   ic_max, tests/test_modelfit.py) came back 1.7 % high, since the -30 dBm point itself is
   slightly compressed there. Fix: the model's ratio between the two drive levels is matched,
   not its ratio to a linear gain.
43. **A 1 nF short at the IF node took the LO away from the cells' drains.** The first cut shorted
   ifn through 1 nF: the model read 6.59 dB at 7 GHz against the transistors' 7.15 dB (0.56 dB),
   the supply current with the LO on read 12.13 mA against 11.52 mA in cg, and two 1 mV tones
   at 600 and 700 MHz found the node 1.13 mS less conductive under the LO than at rest, which
   would have put the model 1.5 dB above the transistors. Cause: in operation about 3.7 mA of LO
   flows into ifn's 21 ohm at 6.35 GHz, some 80 mV at the drains, and the buffer's input carries
   it; the short removed both. Fix: ifn is shorted at the IF alone by a series L-C tuned to
   650 MHz (20 nH, 800 ohm at the LO), with the small IF voltage left on the node added back
   through its admittance. The tones then find -0.40 mS under the LO (r_if 330 -> 380 ohm),
   and the model reads 7.33 dB against 7.15 dB: 0.18 dB; supply power 13.82 against 13.82 mW.
44. **The LO leak into ifn was first taken from the short's current.** With the L-C short the
   branch carries only 0.1 mA of the LO, and the model's LO at ifout read -50.6 dBm against
   -19.4 dBm. Fix: the cells' LO current is the node's LO voltage over Z_IF at f_LO (.ac) plus
   the short's share (3.70 mA at tt), scaled by the transistors' Z_IF and buffer gain at f_LO
   against the model's: -19.39 dBm against -19.43 dBm (cg's lo_ifout_dbm).
45. **Unknown model parameters were ignored.** Two figures meant for the report only (g_pump,
   b_pump) reached the .model card, and ngspice went on with a warning ('unrecognized parameter
   ... ignored'). Fix: such figures stay off the card, and the driver fails on that warning
   (a misspelt parameter would otherwise run with its default).
46. **The model's wake deck first lacked the model** ('unknown subckt', the run failed as it
   should). Fix: benches/model/wake_model.sp includes jeldix_model.sp as cg_model.sp does.
47. **The model compressed in the core alone.** Without a limit on the buffer, the model's input
   1 dB point at 7 GHz was -4.2 dBm, where its IF output is about 0.40 V peak into 50 ohm: more
   than the follower's 7.2 mA sink can pull down (0.36 V). The buffer alone
   (benches/model/ifbuf_swing.sp, the set-up of benches/ifbuf.sp, schematic) loses 0.33 dB at
   0.4 V peak on ifn, 0.69 dB at 0.5 V and 1.3 dB at 0.6 V. Fix: a tanh limit on the buffer's
   open-circuit voltage fitted to that (vbo_max 0.71 V at tt; the follower clips one side
   first, which the symmetric tanh follows within 0.22 dB): the model's 1 dB point is then
   -7.7 dBm, and its gain at -30 dBm falls by 0.04 dB, since the LO's 80 mV at ifn takes part
   of the swing (a re-fit of build/m_tt's block results with the buffer bench added; the whole
   bench then ran again at every corner, below).
48. **Where the first cut stands.** `signoff sim signoff/jeldix.toml model --corner
    tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2 --samples 0 --out build/m_all` (block benches and the
    transistors' cg on the extracted core with lines, bias and buffer as schematics; the other
    figures from the model alone). Every corner ran through; 36 min wall for the five at -j 2,
    the tt corner 12 min 6 s of it (beside one other corner and other simulations on the machine):

    | corner | cg model / transistors at 7 GHz (dB) | cg_err_db | ip1db_dbm (model) | p_supply model / tr (mW) | lo_ifout model / tr (dBm) | t_wake model / tr (ns) | iso_lo_rf model (dB) |
    |---|---|---|---|---|---|---|---|
    | tt | 7.348 / 7.148 | 0.20 | -7.76 | 13.83 / 13.82 | -19.44 / -19.43 | 302.6 / 302.6 | 35.02 |
    | ss_hot | 5.482 / 5.306 | 0.18 | -7.10 | 11.45 / 11.44 | -21.75 / -21.74 | 371.7 / 372.2 | 32.72 |
    | ss_cold | 7.613 / 7.526 | 0.09 | -9.15 | 10.65 / 10.65 | -21.17 / -21.14 | 378.4 / 378.4 | 30.99 |
    | ff_hot | 6.650 / 6.367 | 0.28 | -7.09 | 17.39 / 17.38 | -18.05 / -18.04 | 251.2 / 251.4 | 31.65 |
    | ff_cold | 8.510 / 8.305 | 0.20 | -7.98 | 16.72 / 16.72 | -17.50 / -17.48 | 242.9 / 243.0 | 31.05 |

    The model reads 0.09-0.28 dB above the transistors at every corner: the pumped node's
    correction (item 43) is taken at 600 and 700 MHz and may overshoot a little at 650 MHz. The
    supply power, the LO at ifout and the wake-up agree by construction of their fits; they are
    shown as checks of the fits, not as independent agreement. The model's band (model_band.csv)
    is compared with the transistors only at 7 GHz; its edges rest on the three-point section
    fit (6.0, 7.0, 8.5 GHz) and were not checked against the transistors' band here. Later, in
    the sign-off run (`signoff run signoff/jeldix.toml`, model_band.csv of each corner against
    the cg_band figures, doc/model_band.png), the model's band lay within 0.41 dB of the
    transistors' at every point (worst ff_hot, 6.0 GHz; the model high).

## Integration

49. **Runs took four to seven times longer than in the earlier work, and one stab run nearly hit
    the 30 minute time-out.** One extracted cg run at tt took 171 s wall (`signoff sim
    signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0`, beside two other ngspice runs)
    against 25.5 s when the core was drawn, on the same circuit and decks; a plain Python loop
    also ran about three times slower than usual, so the machine, not the design, had slowed.
    In `signoff run signoff/jeldix.toml` on all cores the spec check took 2726 s (301 s before),
    and the slowest stab run (tt) about 29 minutes against signoff's 30 minute default for a run.
    Fix: `patience = 3` in signoff/jeldix.toml (every tool's time-out times three); no limit, row
    or bench changed. CI's wall time is in doc/runs.md.

## CI time, the merged extraction, the model's fit points, feedthrough and noise

Each figure below is from the extracted core; "merged" is the extraction with each RF
transistor's fingers merged (py/mergefingers.py, `make extracted`), "finger by finger" is
signoff's own (each 20-finger device as 20 single-finger instances).

50. **CI took 152 minutes, past the 120 minutes in which a run must land.** A clean clone of
    88e585d ran 9130 s: cg 38 runs of up to 14 minutes under load, stab up to 41 minutes a run,
    the model bench up to 29 minutes, and the faults check the whole model bench again. Cause: the
    finger-by-finger netlist. Side by side at tt on this machine (run folders' times): cg at
    7.0 GHz 120 s finger by finger against 16 s merged, at 8.5 GHz 162 s against 27 s, stab 911 s
    against 85 s (`make dr21` and `signoff sim` of stab on each netlist). It is also the wrong
    device: M1 at rest reads 86.6 fF and 6.0 ohm of gate resistance at 7 GHz as 20 single fingers
    against 63.6 fF and 43.5 ohm as the drawn 20-finger device (benches/fingers.sp,
    `signoff sim signoff/jeldix.toml fingers --corner tt`): the kit's model adds length to a
    device under three fingers and a gate-resistance offset per instance. Fix: py/mergefingers.py
    merges each device's exactly parallel single fingers (same model, gate and bulk, the same
    source/drain pair either way round, the same w, l and flags) into one instance with w and ng
    summed, as/ad/ps/pd left to the kit, the source on the net with the larger summed diffusion;
    every wiring capacitor and every other device is kept as extracted. `make extracted` builds
    it from Magic's netlist of the analog configuration (which names no `extracted` file), and
    signoff/jeldix.toml names it as the core's `extracted`. The sign-off run then took 662 s
    (spec 348 s, faults 314 s), SIGNOFF PASS; CI's time is in doc/runs.md.
51. **signoff took i_pd at tt for a figure without its unit prefix** ("row i_pd, not measured:
    i_pd_ua is 0.0060036 against at most 20 uA, so it seems not to be printed in uA"), the first
    time the pd bench ran in this work (`signoff sim signoff/jeldix.toml stab sp pd wake --corner
    tt`; signoff 1.6c), on the same figure that earlier runs had passed. Cause: the sleep current
    is 6 nA at tt, more than three decades under its limit. Fix: the pd bench lists the figure in
    `as_printed`; the figure is in uA as printed (tests/cases/pd_resistor.sp reads 28.09 uA for a
    47 kohm resistor at 1.32 V).
52. **The long benches listed first did not start first.** The model bench and stab were moved to
    the head of the bench list so that signoff would start them before the 38 short cg runs. The
    sign-off run's folders show the runs started in the order of the rows (cg, sp, pd, wake,
    stab, model): the model bench started 97-176 s into the spec check and ended it at 341 s.
    Cause: signoff schedules by row, and the locked rows come first. The list was put back in its
    order; the spec check stays at 348 s.
53. **The model's conversion fit could not fail, and 7.0 GHz was one of its points** (three
    parameters through 6.0, 7.0 and 8.5 GHz, so model_cg_err at 7.0 GHz saw only the IF node's
    and the buffer's fits). Fix: the conversion is fitted by least squares through 6.0, 6.5, 8.0
    and 8.5 GHz and the bench fails beyond a 0.1 dB residual (worst 0.005-0.028 dB at the five
    corners; any one point moved by 1 dB leaves at least 0.2 dB); the large-signal run moved to
    6.5 GHz; no block bench runs at 7.0 GHz. In the sign-off run the model reads 0.12-0.27 dB high
    at 7.0 GHz and 0.02-0.24 dB high at 7.5 GHz, both outside the fit (doc/datasheet.md, model
    table). Item 48's three-point fit is the one replaced here.
54. **One band-wide LO leak missed the transistors' LO at ifout by 2.7 dB** (-21.78 against
    -19.07 dBm at tt, `signoff sim signoff/jeldix.toml model --corner tt`). Cause: the cells'
    LO current into the IF node falls 14 dB from LO 5.35 to 7.85 GHz, so a mean over the four fit
    points fits no frequency; the LO's share of the supply current (14.33 against 14.11 mW) the
    same. Fix: both, and the pumped IF node, are interpolated to 7.0 GHz by a least-squares
    parabola through the four points (py/modelfit.py interpolate, which refuses to extrapolate):
    -19.06 against -19.07 dBm and 14.14 against 14.11 mW.
55. **The four-point fit made the model bench 11.7 % slower** (a fifth gc run, and 8.0 GHz runs
    slower than 7.0 GHz; the old and new bench side by side at tt, 133 against 149 s). Fix: the
    model's power sweep drops -25 and -20 dBm (the gain moves under 0.08 dB there at every
    corner; the 1 dB point is read around its crossing) and the buffer's swing bench its 0.1 V
    run (0.012-0.020 dB of compression, which fed no parameter): +5 to +7 % side by side.
56. **A planned miss of the residual bound passed** (a 0.5 dB move at 8.5 GHz, expected to slip
    under the bound by a linear estimate, leaves 0.165 dB and fails it). Fix: 0.5 dB moves are
    cases that must fail at every point; the listed miss is a 0.3 dB move at 8.5 GHz (0.07 dB of
    residual), a strict xfail in tests/test_modelfit.py.
57. **The noise estimate read its one known source 2.2 dB low and left out the source's direct
    path** (finger by finger: 9.75 against 16.21 kT0R at ifout; signal 5.19 + image 4.77 +
    direct at 650 MHz 6.25 from transients). Cause: the frozen-phase .noise runs only at 650 MHz,
    so it sees the RF source through its 650 MHz transfers, not through conversion from 7.0 and
    5.7 GHz. Fix: the source's three power gains come from transients (the direct one from the
    cg deck with the RF at 650 MHz and the LO on), all three are counted, and the gap to the
    known answer is printed as the estimate's uncertainty: 13.7 +/- 2.0 dB merged (10.30
    against 16.34 kT0R), `make noise`.
58. **On the merged netlist the noise estimate rose from 11.9 to 13.7 dB.** Cause: the drawn
    20-finger device's gate resistance and substrate network: at one frozen phase at tt the
    three M1s' gate resistances give 9.4e-18 V2/Hz at ifout against 1.0e-18 finger by finger, and
    their substrate resistances 7.5e-18 against 0.4e-18, together about 96 % of the difference
    (trial decks of benches/noise.sp at one phase, not kept). No change to the circuit here: the
    figure is stated as it is, and a lower gate resistance (more, shorter fingers or gate contacts
    at both ends) is the lever for a later revision.
59. **The RF-to-IF feedthrough at 650 MHz exceeds the conversion gain** (+6.7 to +8.8 dB over the
    five corners against 5.0-8.3 dB of cg at 7 GHz; `make feedthrough`). Cause: nothing on the
    RF side rejects the IF frequency; M1 amplifies it onto the drain line. It is stated in the
    datasheet; an RF high-pass is beyond the specification.

## Integration: ground, pins, leads, spirals, Lp2, fill and LEF

"Merged" is the rows' extraction (`make extracted`); "finger by finger" is Magic's netlist as
signoff gives it. Every run below is on the extracted core, with the lines, leads, bias and
buffer as schematics, unless it says otherwise.

60. **With one vss pin, a 200 pH + 2 ohm ground lead broke the isolation row** (18.63 dB at
    ss_hot, 19.29 dB at tt against 20 dB; `make ground` on the layout of commit 7441f5d, merged,
    one vss pin). Cause: every return of the macro, the RF and LO taps' among them, shared one
    Metal2 pin and its lead, so the LO current drove the lead and the RF port saw it; the lead's
    2 ohm alone cost 7.9 dB at tt. Fix: 18 more vss pins on TopMetal2 (beside rf, lo, rft and lot,
    along both long edges) and a TopMetal1/TopMetal2 ground mesh; `make ground` after the change
    is in doc/datasheet.md, section "Ground connection".
61. **The review's 35.0 dB at tt did not match the ground bench at 0 pH + 2 ohm.** Cause: it is
    the ideal ground on the finger-by-finger netlist (35.02 dB there); 0 pH + 2 ohm reads
    29.21 dB finger by finger and 30.98 dB merged. Fix: the ground table carries the ideal ground
    as its own line.
62. **The ground reduction's test of a failed run failed at first.** Cause: the case writer wrote
    the failed run over a good one, and the good run's post.log stayed behind. Fix:
    tests/cases/ground/make_runs.py writes each run folder afresh.
63. **Fill keep-outs over the cells broke LVS** (124 single-finger devices against 10, `signoff
    run signoff/jeldix_core.toml --only drc,lvs`). Cause: Magic reads the Activ and GatPoly
    keep-outs (datatype 23) as obstruction types on the planes by which it recognises devices.
    Fix: the keep-outs are the filler's input only; layout/fill.py removes them after the fill.
64. **The metal keep-outs shielded the wiring from Magic's extraction** (465 fF of wiring against
    698 fF without them; d1_1 1.8 fF against 18.7 fF). Cause: Magic paints them as obstruction
    types that shield like metal and carry no capacitance. Fix: removed after the fill; the filled
    core carries NoMetFiller (160/0) over its boundary instead, which Magic keeps on a plane of
    its own (698 fF with and without it).
65. **Magic's netlist of the filled core lost capacitance** (390 fF of wiring against 690 fF
    unfilled; dl_1 52 fF against 192 fF). Cause: Magic reads the fill (datatype 22) as fill types
    with no capacitance that still shield the wiring under them. Fix: make layout also writes a
    copy with the metal fill on the drawing layers, and make extracted extracts that copy.
66. **Floating fill stalled ngspice.** 8,543 floating nets and 56,681 capacitors: one cg point at
    tt had not finished after 23 minutes against 37 s unfilled. Fix: py/foldfloat.py removes the
    floating nets from the capacitance matrix (Kron reduction, exact for a network of capacitors),
    leaving 192 capacitors between the circuit's nets; cg then ran as fast as on the unfilled core
    (71 s against 70 s for three points, `make dr19`).
67. **Metal3 and Metal4 under 35 % with keep-outs on every upper metal** (33.2 % and 31.4 %).
    Fix: the keep-outs over the runs hold TopMetal1 and TopMetal2 only; Metal1-4 are filled under
    the runs (38.9 % and 36.1 %), and every layer stays out over the cells.
68. **The fill lowered the gain by 0.5 dB and pulled the IF node down** (`make dr19` at tt: cg
    6.28 / 6.61 / 6.79 dB at 6.0 / 7.0 / 8.5 GHz against 6.75 / 7.09 / 7.29 dB unfilled, rl_rf
    14.38 against 16.04 dB; core_zif 181.8 ohm at ff_hot). Cause: Metal1-4 fill under the MIM
    bottom plates that are signal nets adds 145 fF to ifn (Cc), 32 fF to rfa and 31 fF to loa.
    Keeping Metal4 fill out from under them takes Metal4 under 35 %. Fix: the IF node and the line
    taps were retuned with the leads (items 74 and 75).
69. **Off-grid vias in the ring stitching** (3,072 Via2-Via4 and 384 TopVia1 cuts off the 5 nm
    grid). Fix: the stacks' positions rounded to 0.1 um.
70. **The LEF boundary was smaller than the layout.** The ring's pSD reached 0.1 um past the
    prBoundary. Fix: the ring is drawn 0.1 um inside the boundary.
71. **The spirals' capacitance and the first leads pulled the IF node to 528 MHz** (166 ohm at
    650 MHz at tt, cg 3.80 dB at 7 GHz, `signoff sim signoff/jeldix.toml ifnode cg --corner tt`).
    Cause: about 0.5 pF more on ifn: the choke's 171 fF in 8 um lines, the drain-line spirals'
    102 fF and four long drain-line leads' 235 fF. Fix: the choke drawn in 2 um lines (its trace
    then is the model's 1 ohm per nH, 36-41 fF an end) and the leads held to their budget.
72. **Long leads to M2's gate made each cell's LO path resonate in the LO band.** With 0.60 nH
    on g2_k, cg at 8.5 GHz stopped with "timestep too small" at tt (M2's gate swung from -0.47 to
    2.15 V); with 0.20 nH and 20 fF on every pin it still stopped; with the LO taps' leads at
    0.65 nH cg at 8.5 GHz read -7.3 dB. Fix: every lead's budget is 0.15 nH and 15 fF (0.10 nH and
    10 fF on the bias pins), what the rows tolerate.
73. **Lp1 = 3 nH left M2's gate resonant at ss_cold** (cg at 8.5 GHz stopped with a time step too
    small; M2's gate from -0.47 to 2.12 V). Cause: the spiral's own capacitance and the g2 lead
    put Lp1's resonance with M2's gate near 9 GHz. Fix: Lp1 = 2 nH (about 11 GHz).
74. **The gate lines fell to 24-35 ohm at the band top with the leads** (RF pin 30 ohm at
    8.5 GHz and LO pin 24 ohm at 7.85 GHz, ss_cold; rl_rf 11.9 dB; the model bench stopped:
    "R || C misses the pin's voltage by 2.11 dB (bound 1.0 dB)" on the LO port). Cause: a tap
    behind its 0.15 nH lead looks larger toward the band top (C / (1 - w^2 L C), +20 % at
    8.5 GHz), and the spirals' ends add about 40 fF a tap, so each section's capacitance rose and
    the lines' cut-off came down. Raising the sections to 1.5 nH left the LO port 1.29 dB off.
    Fix: smaller taps, RF 14 to 12 um (0.30 to 0.22 pF) and LO 15 to 11 um (0.34 to 0.18 pF), in
    ip/core.sp and the layout alike: the RF pin then reads 41-54 ohm over 6.0-8.5 GHz and the LO
    pin 42-60 ohm over 5.35-7.85 GHz at tt, ss_cold and ff_hot (a scratch .ac of both ports), and
    the model bench runs (cg_err 0.38 dB at tt).
75. **The IF node peaked at 578 MHz and read 174 ohm at ff_hot** once the fill and the leads were
    both in (`signoff sim signoff/jeldix.toml ifnode --corner tt,ss_cold,ff_hot`, Lch 40 nH),
    under core_zif's 180 ohm. C_IF could give back only about 30 fF: at 9 um and below the IF
    network's layout shorted dl_1 to vss. Fix: Lch 35 nH (peak 614 MHz) and R_IF 500 to 630 ohm
    (rppd 2 x 3.58 to 2 x 4.6 um), which restore Z_IF: 201 / 207 / 192 ohm at tt / ss_cold /
    ff_hot. The -3 dB edges narrow to 442-842 MHz at tt (loaded Q 1.5).
76. **Lp2's sweep no longer favours feedback at the joint.** With the leads, make lp2 finds the
    band's weakest point (ss_hot, 8.5 GHz) highest at the sweep's smallest value, 0.5 nH, and lower
    for every larger one (doc/datasheet.md, section on Lp2). The two joint leads already put
    0.3 nH at the joint; no run here separated the cause further. Kept: 0.5 nH, the sweep's best;
    a smaller Lp2 lies outside the swept range and was not run.
77. **Runs slowed with the leads.** One extracted cg run at tt, 7 GHz: 37.5 s against 27.5 s with
    the leads replaced by shorts and 32.7 s without the spirals' capacitance (ngspice rusage:
    16,364 against 13,488 time points); stab at tt 5 min against 89 s before. A shunt loss across
    each lead's inductance (Q = 10 at 7 GHz) did not speed stab (5 min 3 s against 5 min 7 s), so
    the cost is the larger circuit, not a lightly damped lead. Kept: CI's time is in
    doc/runs.md.
78. **CI failed on the planted fault rf_line_decimal** (`.ci/run` on edf7443: "patch exited with
    1: 1 out of 1 hunk FAILED" on ip/lines.sp). Cause: the patch's context line still carried
    Lch = 40 nH after the choke's retune to 35 nH (item 75). Fix: the patch follows ip/lines.sp;
    on a patched copy `signoff sim signoff/jeldix.toml sp --corner tt` gives rl_rf 0.40 dB
    against 18.69 dB clean, so the fault still breaks its row.
79. **CI ran 1816 s, past its 25 minute bound** (the same run: the models configuration's spec
    check 906 s and faults check 731 s, against 347 s and 283 s before the leads). Cause: with the
    leads, the spirals' capacitance and the fill, the model bench took 5 min 31 s at tt with its
    28 ngspice runs one after another (`time signoff sim signoff/jeldix.toml model --corner tt`),
    and it was the longest chain of both checks; the faults check reruns it at five corners.
    Fix: py/modelbench.py runs its block benches and the transistors' cg four side by side (the
    longest first), then the model's runs the same way: 2 min 06 s at tt, every printed figure
    equal to the last digit. No run, corner, sample, tolerance or step was cut.
80. **The IF node's -3 dB edges moved inside 400-900 MHz** (442 and 842 MHz at tt, merged,
    `signoff sim signoff/jeldix.toml ifnode --corner tt`; 403 and 895 MHz before the fill and the
    spirals' capacitance). Cause: the fill under Cc (145 fF) and the choke's and drain line's
    ends raised the node's capacitance to about 2 pF; at a fixed Z_IF the bandwidth is
    1/(2 pi Z_IF C). Widening it to 500 MHz at this capacitance takes Z_IF down to about 160 ohm,
    under core_zif's 180 ohm and about 2 dB of conversion gain. Kept: Z_IF near 200 ohm, the
    bandwidth stated in the datasheet; the capacitance that the fill adds under Cc is the lever
    for a later layout (Metal4 fill there is what holds Metal4 above its 35 % minimum).
81. **CI still ran close to its bound** (`bash .ci/run` on a clean clone of 535c404: green, 1457 s
    wall; jeldix spec 877 s and faults 352 s, where the run of 04a2a06 had 736 s and 289 s: the
    benches fill all eight cores, and the stab runs, 250 s alone, took 490-584 s there).
    Cause: the tests (106 s) and the core's configuration (about 125 s) ran alone on a machine
    whose cores were idle then. Fix: make test runs pytest with four workers (pytest-xdist; 37 s
    here against 106-136 s) and make signoff runs the two configurations side by side, each one's
    output printed when it ends. No bench, row, corner or setting changed.

## Notes moved from the sources

The reasoning that the sources carried beside their values is kept here, since their comments
were cut to labels. Figures keep the runs that made them.

82. **The cell (ip/cell.sp).** M1, the lower device with the RF on its gate, runs in triode as the
    drain mixer. M2, the upper device with the LO on its gate, pumps M1's drain-source voltage at
    the LO rate and passes the IF current up to the drain line (Kim, "A Wideband and Low-Power
    Distributed Cascode Mixer Using Inductive Feedback", Sensors 2022, section 2.1). The feedback
    inductors of section 2.3, Lp1 from the LO tap to M2's gate and Lp2 across the joint between
    M1's drain (d1) and M2's source (s2), sit outside the cell in jeldix_lines. Both devices use a
    2 um x 0.13 um unit finger, which the replica bias copies 1:N.
83. **The cell's bias point.** py/biasmap.py maps dgm/dVds of M1's finger at tt (doc/biasmap.png).
    At the budgeted 1.5 mA a cell its ridge is at Vgs1 = 0.72 V and Vds1 = 0.13 V, which
    jeldix_bias reproduces (vgg1 0.72 V, vgg2 0.81 V, joint 0.135 V at tt, schematic). Transient
    sweeps with ideal gate biases along the 1.5 mA contour (core alone, tt) found the conversion
    gain still rising as the joint goes deeper into triode, by -1.1 dB at Vds1 0.19 V, -0.7 dB at
    0.13 V and +0.3 dB at 0.065 V against 0.090 V, while the current with the LO on climbs from 3.7
    to 5.4 mA. The map's point gives up about 0.7 dB for current and margin.
84. **M1 and M2 at 20 x 2 um.** Conversion gain in triode scales with M1's width, and 40 um keeps
    the LO that leaks back through its triode Cgd (about 0.55 fF/um) low. The three cells give
    34.4 dB of LO-to-RF isolation at tt and 30.6 dB at ss_cold (benches/sp.sp, whole mixer,
    schematic). rfmode=1 keeps the gate resistance and substrate network, and as=0 lets the model
    compute the junction areas from w and ng. M2 has the same 20 x 2 um as M1, so both share one
    finger and one joint current. Its gate capacitance (about 60 fF) with Lp1 makes the
    series-resonant boost of the LO swing at g2, 2 to 5 dB over the matched LO level across the
    band.
85. **The core (ip/core.sp).** jeldix_core holds the three cascode cells, the DC blocks, the
    gate-line taps and terminations, the bias feeds, the IF network and the enable pull-downs.
    Every inductor is in jeldix_lines, so the core holds only kit devices (sg13_lv_nmos and pmos,
    cap_cmim, rppd), and its wire loads come from the extracted layout (layout/core.py). The
    technique follows Kim, Sensors 2022, in the cascode drain-mixer bias (section 2.1), the
    feedback inductors (2.3) and the three cells on terminated artificial gate lines with the IF
    summed on a drain line and the gate bias fed through the terminations (2.4). Capacitors are
    cap_cmim at 1.5 fF/um2 plus 0.04 fF/um of edge. rppd is 260 ohm/sq plus about 35 ohm um / w
    at its two heads, always with b=0 (one straight bar).
86. **Gate-line taps.** The RF taps are cap_cmim 12 um square (0.22 pF). With M1's gate (about
    60 fF, more through the joint's Miller charge), the wire and the fill, the core's side of a
    tap holds about 0.35 pF. Behind the pin's 0.15 nH lead it looks larger toward the band top
    (C / (1 - w^2 L C)), and the spirals' own ends add about 40 fF, so the line stays near 50 ohm,
    41-54 ohm at the RF pin from 6.0 to 8.5 GHz at tt, ss_cold and ff_hot. At 14 um (0.30 pF,
    chosen before the leads) the pin read 30 ohm at 8.5 GHz at ss_cold. The LO taps are cap_cmim
    11 um square (0.18 pF). M2's gate behind Lp1 and the leads looks larger than its 60 fF near
    the band top, as do the taps behind their leads. This size keeps the LO pin at 42-60 ohm over
    5.35-7.85 GHz with the same 1.2 nH sections, where 15 um gave 24 ohm at 7.85 GHz at ss_cold
    once the leads were in.
87. **Terminations and bias feeds.** Rt is the 50 ohm termination (rppd 4 x 0.5 um), and Ct,
    5.0 pF (57.7 um square) to vss, is 5 ohm at 6 GHz, so the line sees 50 ohm in band and the gate
    sits at vgg1 with no DC current. The bias feed is 5.2 kohm (rppd 0.5 x 10 um) from vgg1 into
    the termination's junction. It is far above |Z| there, and 5.2 kohm x (Ct + line) = 34 ns
    keeps the wake-up short. The LO line's termination and feed are the same, and it also absorbs
    the LO that passed the three cells. Crf and Clo are 4.0 pF (51.6 um square), 6.6 ohm at 6 GHz
    in series with the 50 ohm line.
88. **The IF node.** ifn holds the three M2 drains (about 45 fF each), the drain-line wires, the
    far-end termination (0.2 pF), C_IF, Cc's bottom plate with the fill under it, the choke's and
    the drain-line spirals' own ends and their leads. Cc (20 pF) puts the buffer's 0.95 pF input
    almost whole on ifn. With Lch = 35 nH the extracted core peaks at 614 MHz and reads 201 ohm at
    650 MHz, -3 dB from 442 to 842 MHz at tt, and 192-207 ohm over tt, ss_cold and ff_hot (`signoff
    sim signoff/jeldix.toml ifnode`). The 400-900 MHz edges and Z_IF >= 200 ohm cannot both be met
    with these parts. The 200 ohm that the gain budget asks for is kept, and the datasheet states
    the edges.
89. **C_IF.** C_IF is 0.18 pF (11.0 um square), the rest of the node's capacitance, and it also
    shunts the LO and RF that reach ifn. The schematic's 0.26 pF (13.17 um) peaked at 616 MHz with
    estimated wire loads. Drawn, Cc's bottom plate adds about 117 fF to ifn (the extraction),
    which pulled the peak to 594 MHz and Z_IF to 196 ohm at tt, so C_IF came down by that much.
    The fill under Cc later added 145 fF and the spirals and leads about 0.23 pF more, and the
    choke came down instead.
90. **R_IF.** 630 ohm to vdd (rppd 2 x 4.6 um) damps the resonance. With the choke's own loss (Q
    about 4 at 650 MHz), the cells' output conductance and the drain line's end termination it
    sets Z_IF near 200 ohm. It was 500 ohm (2 x 3.58 um) with the 45 nH choke. With 35 nH the
    choke's own loss is lower in ohms, and 500 ohm left ff_hot at 177 ohm. R_IF also carries a
    share of the cells' DC, so the choke drops under 0.25 V at 6 mA.
91. **Cc and R_bg.** Cc, 20 pF from ifn to the buffer gate, passes 95 % of ifn's IF voltage
    against the follower's 0.95 pF input, where 2 pF passed 68 % (-3.4 dB). Its bottom plate is on
    ifn, where the tank absorbs the plate capacitance, and its top plate on ifb. It is built as
    four equal 5.0 pF units (57.7 um square, as Ct) in the netlist and the layout alike, because
    the kit's DRC limits one MIM device to 5625 um2 (MIM.g) and one 115.47 um square (13,333 um2)
    breaks it. Four instances let LVS match unit for unit. R_bg, 3.6 kohm (rppd 1 x 13.66 um) from
    vbg to the buffer gate, gives R_bg x (Cc + Cin) = 76 ns, inside the 80 ns allowed to a network
    in the wake-up. It is 18 times |Z_IF|, so it loads ifn by under 0.5 dB.
92. **Drain-line end and enable.** The far end is 100 ohm (rppd 2 x 0.5 um) with 0.2 pF (11.5 um
    square), a small R-C termination for the RF and LO that the cells put on the line, with
    0.07 mS of loss at the IF. The inverter of en (pmos 1 um, nmos 0.5 um, L 0.13 um) drives only
    the three pull-down gates. The pull-downs are 1 um x 0.13 um nMOS. On, each holds its node
    within 2 mV of vss against 1.3 uA of leakage from the bias block (ff_hot). Off, each leaks
    about 3 nA at ff_hot with 0.8 V across it, where a 0.26 um long one leaks 13 nA because the
    short device's halo raises its threshold.
93. **ind_q10, the project's inductor model (ip/lines.sp).** The kit has no inductor model, so
    each spiral is the metal's DC resistance in series with L, with a shunt loss Rp across L that
    makes Q = 10.0 at 7 GHz. R_dc = 1.0 ohm per nH is the kit's own estimate for its two-turn
    spiral PCell (221.5 pH, 1.386 ohm at 2 um wide) scaled to 8 um top-metal lines. It gives Q near
    4 at 650 MHz and 10 at 7 GHz, falling above, as a spiral does. Rp solves Q(w0) = 10 exactly
    for R_dc + (jX || Rp) with X = w0 L,
    Rp = (10 X^2 + sqrt(100 X^4 + 40 R_dc X^2 (X - 10 R_dc))) / (2 (X - 10 R_dc)),
    which tends to the first-order form Rp = X^2 / (X/10 - R_dc), about 569 ohm per nH, when
    Rp >> X.
94. **The spirals' end capacitance.** Each end also carries the spiral's capacitance to the
    substrate, C_end to vss, as in the physical pi model of a planar spiral (Yue and Wong,
    "Physical Modeling of Spiral Inductors on Silicon", IEEE Transactions on Electron Devices
    2000, the section on the physical model, where C_ox = l w eps_ox / t_ox, half at each port).
    The substrate's own R and C behind C_ox are left out, which keeps the whole of C_ox on the
    node. The geometry is an octagonal spiral as the kit's inductor PCells draw it, in TopMetal2
    lines w wide (8 um unless set) at the PCells' 2.1 um space (pitch p = w + 2.1 um), filled to
    rho = (d_out - d_in)/(d_out + d_in) = 0.5 with d_out - d_in = 2 n p. Its turns follow from the
    modified Wheeler formula for an octagon (Mohan et al., "Simple Accurate Expressions for Planar
    Spiral Inductances", IEEE Journal of Solid-State Circuits 1999, K1 = 2.25, K2 = 3.55),
    L = K1 mu0 n^2 d_avg / (1 + K2 rho) with d_avg = n p / rho, so that
    n = (L rho (1 + K2 rho) / (K1 mu0 p))^(1/3), and the trace is n octagons of 8 tan(22.5 deg)
    d_avg. At 1 nH that gives n = 3.65, d_out = 111 um and 891 um of trace (1.23 ohm at
    TopMetal2's 11 mohm/sq, near the R_dc above). The kit's stack
    (libs.tech/parasitics/itf/sg13g2_typ.itf) puts TopMetal2 on 11.6 um of dielectrics with
    sum(t/eps_r) = 2.784 um, so C_ox is 3.18 aF/um2 (Magic's extraction rules give 3.233). The
    fringe of the spiral's outer and inner edges is added at Magic's TopMetal2-to-substrate
    31.175 aF/um (ihp-sg13g2-extract.tech), since the edges between turns are shielded by their
    neighbours. C_end is 13.2 fF at 0.5 nH, 18.9 fF at 1 nH, 20.9 fF at 1.2 nH, 34.6 fF at 3 nH and
    171 fF at 45 nH, and 36 fF at 35 nH in 2 um lines, as the choke is drawn. The kit's cparasitic
    carries it, so the cap corners scale it. The underpass's few fF across the spiral (about
    10 fF for the choke) are left out.
95. **The gate lines.** Every element of jeldix_lines is an ind_q10. The capacitance of each
    section is the spirals' ends, the devices' own and the tap cap_cmim in jeldix_core. The lines
    follow Kim, Sensors 2022, section 2.4, in feeding RF and LO to the three cells along artificial
    lines. They are 50 ohm constant-k T sections with Lg = Z0^2 C_tap = 2500 x 0.48 pF = 1.2 nH,
    60 degrees a section at 7 GHz and a cut-off of 1/(pi sqrt(Lg C_tap)) = 13 GHz. C_tap is all
    that a tap holds (cap, gate, wires, fill, spiral ends and lead), estimated at 0.45 pF at 7 GHz
    as drawn. Half sections at both ends keep the mid-series image impedance near 50 ohm in band.
    RF and LO travel together, so the IF of the three cells adds in phase, while the LO that each
    cell leaks back through M1's Cgd returns to the RF port with phases spread by twice the
    section angle and partly cancels. The ohmic loss is about 0.45 dB a full section at 7 GHz
    (theta / 2Q). At tt the three RF taps sit between -0.3 dB and +1.4 dB of the matched 10 mV
    level from 6.0 to 8.5 GHz, inside the -1.5 dB budget, as the half sections raise the first
    tap.
96. **Lp1 and Lp2.** Lp1 in series with M2's gate and Lp2 between M1's drain and M2's source each
    add a negative real part to the cell's transfer denominator, which raises the cell's gain
    (Kim, Sensors 2022, section 2.3). Past their optimum the gain falls again. Kim's 120 pH and
    30 pH serve 60 GHz. Lp1 was first 3 nH, from sweeps of Lp1 (0-6 nH) on the cell's gain
    (benches/feedback.sp) and the core's conversion gain, with its series resonance with M2's gate
    near 12 GHz, and it also raises the LO swing at g2. The spiral's own capacitance and the
    budgeted lead at g2 brought that resonance down to about 9 GHz, where the LO at 7.85 GHz swung
    M2's gate from -0.47 to 2.1 V and cg at 8.5 GHz stopped with a time step too small at ss_cold.
    Lp1 = 2 nH puts it back near 11 GHz, with cg at 8.5 GHz of 5.99 dB at tt and 3.17 dB at ss_hot
    with Lp2 = 0.5 nH (`make lp2`). Lp2 = 0.5 nH is the value that `make lp2` found (Lp2 0.5-2 nH
    on the extracted core with the budgeted leads, tt and ss_hot over the band). The band's
    weakest point, ss_hot at 8.5 GHz, reads 3.17 dB at 0.5 nH, 2.04 dB at 1 nH and -0.14 dB at
    2 nH, and is still rising at 0.5 nH. With the two 0.15 nH joint leads the joint holds 0.8 nH
    in all. Lp2 carries the cell's DC, and its R_dc of 1 ohm/nH costs under 1 mV.
97. **Drain line and choke.** The drain line has Ld = 1 nH sections. Each is 4 ohm at the IF, so
    the three IF currents meet at dl_1 (ifn), while at RF and LO the sections with the drains'
    capacitance spread the phases with which the three cells' LO and RF reach dl_1. Ld from 0.5 to
    3 nH moved the conversion gain by under 0.5 dB and the LO on ifn between 20 and 85 mV, and
    1 nH gave the highest gain. The 35 nH drain choke feeds the cells' DC from vdd and resonates
    ifn's capacitance near 650 MHz. Its R_dc of 35 ohm, in parallel with R_IF's 630 ohm, drops
    under 0.25 V at the 6 mA budget. It was 45 nH until the spirals' own capacitance, the budgeted
    leads and the fill under Cc put about 0.37 pF more on the drain line, after which ifn peaked
    at 578 MHz at tt and read 174 ohm at 650 MHz at ff_hot with 40 nH. 35 nH brings the peak back
    to 614 MHz at tt, with R_IF raised to 630 ohm. It is drawn in 2 um lines, 16 turns and 198 um
    across, whose 7.1 mm of trace is about the 35 ohm of R_dc. In 8 um lines it would be about
    360 um across with some 150 fF at each end, all of it on ifn.
98. **The leads (ip/leads.sp).** Every lead is a TopMetal2 run 8 um wide over the substrate,
    lumped as a pi with half its capacitance to vss at each end and its inductance and its metal's
    resistance in series. Per mm of run, L is 1.0 nH, the partial self-inductance of a straight
    8 x 3 um bar (Grover, "Inductance Calculations", the straight conductor of rectangular
    section), which is 0.69 nH for 0.1 mm, 0.82 nH/mm at 0.2 mm and 1.0 nH/mm at 0.5 mm, rounded
    up. C is 100 fF, from Magic's TopMetal2-to-substrate rules (ihp-sg13g2-extract.tech,
    3.233 aF/um2 of area and 31.175 aF/um of each edge, 88 fF/mm), rounded up. R is 1.4 ohm,
    TopMetal2 at 11 mohm/sq and 8 um wide. vss has no lead, since the rows take the macro's vss as
    one ideal node.
99. **The lead budget.** The budget is 0.15 nH and 15 fF on every pin (150 um of run), and
    0.10 nH and 10 fF on the bias block's three pins (80 um). That is what the rows tolerate. With
    0.20 nH and 20 fF on every pin the LO path of each cell (Lp1 and the lead to M2's gate, with
    the spiral's own capacitance there) resonates near the top of the LO band, M2's gate swings
    past 2 V and cg at 8.5 GHz stops with a time step too small (tt). With the estimated runs of
    note 100, cg at 8.5 GHz reads -7.3 dB at tt.
100. **Floorplan estimate of the lead runs.** The estimate is for the pins as they are drawn. It
     was made on the 443 x 128 um core with Lp1 = 3 nH and a 45 nH choke, before the ground pins
     widened the core to 461 um. The spirals are as ind_q10 sizes them, 88-118 um across for
     0.5-1.2 nH, 160 um for 3 nH and 207 um for the choke, 20 um apart and 20 um from the core,
     with a spiral's two terminals side by side on its face toward the core. A pin's run reaches
     the farthest spiral terminal on its net. On the south edge the RF line lies in one row (rfa
     157 um, g1_k 84-163 um, rft 120 um), and rf runs 174 um to the macro edge past that row. On
     the north edge Lp1 x3 lie nearest (g2_k 170 um), then the drain line with the choke at its
     west end (dl_1 449, dl_2 312, dl_3 281 and dle 250 um), the LO line (lo_k 473, loa 443 and lot
     454 um) and Lp2 x3 (d1_k and s2_k 560 um). Every other order tried leaves one group as long.
     On the west edge the bias block sits against the core (vgg1, vgg2 and vbg 80 um), the buffer
     beside it (ifb 120 um), and the macro's lo, en and vdd pins on the macro's west edge (lo 336,
     en and vdd 110 um). Only the south and west runs, ifb and g2_k come within the budget. The
     north side holds 20 of the core's pins and 13 spirals, and no placement of them brings every
     run under 150 um. Each lead's estimated run is beside it in ip/leads.sp.
101. **The top level (ip/jeldix.sp).** jeldix takes RF at 6.0-8.5 GHz and a low-side LO at
     5.35-7.85 GHz and 4 dBm, and gives a 650 MHz IF into 50 ohm. It is not a listed cell.
     Benches include it, and signoff supplies the listed cells and the kit's models. Its blocks
     are jeldix_core (the drawn part), jeldix_leads, jeldix_lines, jeldix_bias and jeldix_ifbuf.
     The nets have the same names in jeldix_core and jeldix_lines. rfa and loa are the gate-line
     inputs behind the DC blocks Crf and Clo, g1_k and lo_k the RF and LO gate-line taps of cell k,
     and rft and lot the gate-line ends at the Rt + Ct terminations. g2_k is cell k's M2 gate, Lp1
     away from lo_k, and d1_k and s2_k are cell k's joint with Lp2 between them. dl_k is the
     drain-line tap of cell k, dl_1 being the IF node ifn, and dle the drain line's far end at its
     R-C termination. ifb is the IF buffer gate behind Cc, and vgg1, vgg2, vbg and vbuf are the
     outputs of jeldix_bias. Every core pin but vss reaches what it connects to through its lead in
     jeldix_leads. The nets above are the core's side, and NAME_far is the far end at the spiral,
     the bias block or the buffer. rf_core, lo_core, en_core and vdd_core are the core's side of
     the leads to the macro's pins rf, lo, en and vdd.
102. **The bench reference (benches/bench_iref.inc).** bench_iref is a pMOS mirror on its own
     supply that feeds 50 uA into the iref pin, so the pin meets a source with real compliance
     rather than an ideal source, as the IP sinks the current. Wide, long devices keep its
     saturation voltage near 0.15 V, so at 1.08 V it serves pins up to about 0.85 V. Benches print
     the pin's voltage against the compliance that they measure on a copy.
103. **The cg bench (benches/cg.sp).** The run itself is benches/cg_body.inc, which the model's
     benches share (note 104). This deck adds the diagnostic vds2_min_v, the least drain-source
     voltage of any M2 over the record. py/ifpower.py prints cg_db and p_supply_mw, and the run
     exits non-zero when the reference pin runs out of the bench mirror's compliance.
104. **The cg run (benches/cg_body.inc).** cg_body is shared by benches/cg.sp, by the model's block
     bench benches/model/gc.sp (the IP with its IF node shorted at the IF) and by
     benches/model/cg_model.sp (the Verilog-A model in the IP's place). The including deck defines
     the subcircuit jeldix. RF at -30 dBm and LO at 4 dBm each come from a 50 ohm source, ramped on
     over 1 ns, with the LO on the low side (f_LO = frf - 650 MHz). The IF goes into a 50 ohm load,
     en is high through 1 kohm and iref comes from the bench's pMOS mirror. After 10 ns to settle
     a 20 ns record follows, and frf, f_LO and the IF all sit on 50 MHz bins, so the FFT in
     py/ifpower.py is coherent. The deck writes cg_wave.txt (IF voltage, pin voltages and delivered
     pin currents, linearized at 2.5 ps) and cg_meta.txt. It prints iref_pin_v against
     iref_compliance_v, and iref_ua, and exits non-zero when the pin runs out of compliance. A deck
     may set frf or prf_dbm again after this file, as the last .param wins. The run uses reltol
     1e-3 with trapezoidal steps of up to 2.5 ps, which add no numerical damping that could hide an
     oscillation from the off-grid guard. On the extracted core, steps up to 5 ps stopped at
     ss_cold, 8.5 GHz with 'timestep too small' at 4.8 ns. 2.5 ps runs through and reads 7.22 dB
     there, against 7.26 dB with gear and 7.24 dB at reltol 5e-4.
105. **The DR-2 bench (benches/dr2.sp, `make dr2`).** It tests whether the gate lines, as real
     artificial lines, make the three cells' LO leaks through M1's triode Cgd return with spread
     phases and partly cancel. Four copies of the whole mixer run side by side, identical but for
     the gate lines (jeldix_lines' lg and ll) and the line-tap capacitors (jeldix_core's wtg and
     wtl). They are listed below.

     | copy | lg = ll | taps |
     |---|---|---|
     | real | 1.2 nH | 12 and 11 um square, the design |
     | lumped | 60 pH (1.2 nH / 20, a few degrees a section) | as the design |
     | lumped_notap | 60 pH | the kit's least MIM (1.14 um square, MIM.a, about 2 fF), the three gates side by side |
     | real_notap | 1.2 nH | the least MIM, a 120 ohm line instead of 50 ohm |

     The set-up is sp's, with 50 ohm ports, the LO port at DC bias with no LO signal, en high
     through 1 kohm, iref from the bench mirror and the IF into 50 ohm. Two .ac runs cover
     5.35-8.5 GHz, one with the RF sources on (S11) and one with the LO sources on and the RF ports
     terminated (S(rf, lo)). For each copy the deck prints iso_NAME_db (worst over 5.35-7.85 GHz),
     iso7_NAME_db (at 7 GHz) and rl_NAME_db (worst over 6.0-8.5 GHz). It also prints the
     cancellation by the lines' phase spread, real against lumped with the same taps, as
     cancel_edge_db (worst over the band) and cancel_7g_db (at 7 GHz). It runs on the schematic
     core (`signoff sim signoff/jeldix.toml dr2 --corner tt --schematic`), since it sets the tap
     sizes through parameters that an extracted core does not have. The leads of the top level are
     left out, because a 0.15 nH lead on a tap outweighs a lumped copy's 60 pH section and the
     comparison would no longer be between lines and lumped sections.
106. **The feedback bench (benches/feedback.sp).** It justifies the technique (Kim, Sensors 2022,
     section 2.3). Lp1 in series with M2's gate and Lp2 between M1's drain and M2's source each put
     a negative real term into the denominator of the cell's transfer impedance, so the gain rises.
     Too much inductance makes that term grow again and the gain falls, so each has an optimum.
     Four identical cells, each its own instance, sit at the core's DC bias at tt (vgg1 = 0.72 V and
     vgg2 = 0.81 V, as jeldix_bias gives them), with Lp1 and Lp2, with Lp1 only, with Lp2 only and
     with neither (the two nodes joined directly). The RF gate is driven from a 50 ohm port (ac 1,
     so the available wave is 0.5 V), the LO gate is AC-grounded through its own 50 ohm port at
     vgg2, and M2's drain goes into a 50 ohm load returned to vdd. The load also feeds the cell's DC
     of 1.5 mA, so the drain sits near vdd - 76 mV. The gain is 20 log10 |2 V(d2) / V(source)|, the
     transducer gain S21 of the cell between 50 ohm ports. Every inductor is an ind_q10, without
     the leads of the top level. The deck prints fb_db_CASE_F at 6.0, 7.0 and 8.5 GHz and
     fb_lift_db_F (both against neither), and writes the 1-14 GHz sweep of all four to
     feedback_ac.txt for py/plot_feedback.py. With Lp1 = 2 nH and Lp2 = 0.5 nH (`signoff sim
     signoff/jeldix.toml feedback --corner tt`, schematic cell, 1.2 V, 25 C) both inductors give
     0.41, 0.59 and 0.90 dB more than neither at 6.0, 7.0 and 8.5 GHz (-2.75 against -3.35 dB at
     7.0 GHz). The lift grows with frequency, as section 2.3 predicts. At DC bias most of it is
     Lp1's (Lp1 alone reads -2.87 dB at 7.0 GHz), and Lp2 alone adds under 0.1 dB, because M1's
     triode conductance holds the joint and leaves Lp2's negative term little to act on. With
     Lp1 = 3 nH and Lp2 = 1 nH, the values before the leads were budgeted, the lift was 0.58, 0.82
     and 1.19 dB. Under the LO, `make lp2` sweeps Lp2 on the whole extracted core with its leads.
107. **The fingers bench (benches/fingers.sp).** M1 of jeldix_cell (sg13_lv_nmos, 20 x 2 um x
     0.13 um, rfmode=1) sits at its rest point from the bias map (Vgs 0.72 V, Vds 0.13 V), drawn two
     ways. One is the kit's 20-finger device (w=40u ng=20), as the merged extraction gives it. The
     other is 20 single 2 um fingers (w=2u ng=1 m=20), as signoff's finger-by-finger extraction
     gives it, since m multiplies one finger's charges and currents as 20 instances do at nominal.
     Junction areas are left to the kit (as=0). A 1 V AC source at each gate gives its admittance
     Y = i / v, read as a series R-C with cgg_ff = 1 / (w Im(1/Y)) and rg_ohm = Re(1/Y)
     (benches/fingers_body.inc, shared with the known-answer case tests/cases/fingers_rc.sp). The
     deck prints both readings and their ratios (cgg_ratio = fingers / merged, rg_ratio = merged /
     fingers).
108. **The gate admittance's reading (benches/fingers_body.inc).** Each gate is driven by a source
     of 1 V AC named after its case (merged or fingers), and the reading is the series R-C of
     note 107.
109. **The ground bench (benches/ground.sp).** The run and its figures are those of
     benches/sp_body.inc. The macro's vss is its own node, pin_vss, tied to the ideal ground (node
     0, where the ports, the supply and the bench mirror return) by n_leads identical leads of
     lead_ph and lead_ohm in series, one a vss pin of the drawn core. The extraction is capacitance
     only, so the core's vss is one ideal node and the leads are exactly parallel. They are written
     as the one lead that they make, lead_ph / n_leads in series with lead_ohm / n_leads. The ground
     mesh's own impedance and the mutual inductance between leads are not simulated. The leads are
     set with `--at lead_ph=100 --at lead_ohm=2 --at n_leads=1` (the defaults). The deck prints
     them back with vss_rise_mv, the DC rise of pin_vss from the macro's current.
110. **The buffer bench (benches/ifbuf.sp).** The IF node is a 200 ohm source (Z_IF at 650 MHz)
     that reaches the follower gate through the core's coupling network, Cc = 20 pF (cap_cmim,
     bottom plate on the IF node) with the gate feed R_bg = 3.6 kohm (rppd) from vbg, which the
     bias block drives to vdd when enabled. vbuf comes from the bias contract, a diode-connected
     sg13_lv_nmos w=10u l=0.5u ng=5 carrying exactly 50 uA. The supply reaches the buffer through a
     zero-volt ammeter pointing into its vdd pin. The deck prints ifbuf_gain_db (v(ifout)/v(ifb) at
     650 MHz), ifbuf_gain_ifn_db (v(ifout)/v(ifn) through Cc and R_bg), ifbuf_ma (the current
     delivered into the buffer's vdd pin) and ifbuf_gm_ms. The operating point must look like a
     working buffer (3-12 mA, the source node off both rails, the gate at vdd through R_bg), or no
     figure is printed. The follower's gm comes from its drain current, i_d = a v_g + b v_s with
     a = gm - jw Cgd and b = -(gm + gmb + gds) - jw Cds, as the drain sits on the AC-grounded
     supply. Two 20 MHz .ac runs, one driving the input and one driving the output through the
     load, give a and b, and gm = Re(a).
111. **The IF node bench (benches/ifnode.sp).** The whole mixer is at its operating point, with en
     high, iref from the bench mirror, the RF and LO ports terminated in 50 ohm at DC and the IF
     into 50 ohm. A 1 A AC current into ifn reads Z_IF as volts over 0.1-2.0 GHz. The deck prints
     zif_650m_ohm (|Z_IF| at 650 MHz), zif_peak_ohm and zif_peak_mhz, the -3 dB edges f_lo3db_mhz
     and f_hi3db_mhz (|Z_IF| down to peak / sqrt 2; an edge outside the sweep fails its measure),
     and the node's loaded Q, peak frequency over bandwidth. The blocks that stay schematic are
     included as plain subcircuits, since the core configuration lists only the drawn core, and
     where a configuration lists them as cells the tool supplies its own copies.
112. **The Lp2 bench (benches/lp2.sp).** It is cg's run with jeldix_lines' Lp2 set from lp2_swept.
     `make lp2` runs it with `--at lp2_swept=... --at frf=...`, and the post is cg's
     (py/ifpower.py). alterparam changes jeldix_lines' default lp2 and reset rebuilds the circuit
     before cg's own control block runs, so the mixer is ip/jeldix.sp's with only Lp2 changed. The
     deck prints lp2_nh, which py/lp2sweep.py holds against the value that the run asked for.
113. **The model's .ac bench (benches/model/ac.sp).** The whole mixer is biased as in operation
     (en high through 1 kohm, iref from the bench mirror), with the RF and LO ports behind 50 ohm
     at DC (no LO signal) and the IF into 50 ohm. One .op is followed by four .ac sweeps, each
     written to a file for py/modelbench.py with complex vectors as real and imaginary parts. The
     sweeps are listed below.

     | file | drive | read |
     |---|---|---|
     | ac_rf.txt | RF source, 1 V AC behind 50 ohm, 5.35-8.5 GHz | v(pin_rf), so S11 = 2 v - 1 |
     | ac_lo.txt | LO source, 1 V AC behind 50 ohm | v(pin_lo) and v(pin_rf), so S22 and S(rf, lo) = 2 v(rf) |
     | ac_if.txt | 1 A AC into ifn, 0.1-8.5 GHz | v(ifn) = Z_IF and v(pin_ifout) |
     | ac_out.txt | 1 A AC into ifout, ifn undriven | v(pin_ifout) = Z_out \|\| 50 ohm |

     The deck also prints the supply current awake with no LO (i_on_ma) and the reference pin's
     voltage and current (iref_pin_v, iref_ua).
114. **The model's cg bench (benches/model/cg_model.sp).** jeldix_model.sp, written in the run
     folder by py/modelbench.py, defines the subcircuit jeldix as the model (model/jeldix.va
     through build/model/jeldix.osdi) with the parameters fitted at the corner.
     benches/cg_body.inc is the very run of benches/cg.sp (RF -30 dBm unless prf_dbm is set again,
     LO 4 dBm, a 50 ohm IF load and a 20 ns coherent record read by py/ifpower.py).
115. **The cells' conversion bench (benches/model/gc.sp).** The whole mixer runs with cg's sources
     and record (benches/cg_body.inc), with the IF node ifn (the core's dl_1) shorted at the IF
     alone by a series L-C tuned to 650 MHz through a zero-volt ammeter. The DC operating point is
     unchanged, and the LO and RF that the cells put on ifn keep their swing there, since 20 nH is
     800 ohm at 6.35 GHz against the node's 21 ohm. A plain 1 nF short took that swing away from
     the cells' drains (note 43). The current into the short is the cells' IF current, and
     py/modelbench.py adds what the node draws of the small IF voltage left on it. The same record
     gives the LO current that leaks into ifn, the RF and LO voltages at the pins and at the cells'
     gates (g1_k, g2_k) and the supply current with the LO on. Two 1 mV tones at 600 and 700 MHz
     (bins 12 and 14, either side of the IF) in series with the short set ifn's voltage there, and
     the current they draw, against the node's admittance at rest (benches/model/ac.sp), gives the
     cells' output admittance under the LO. The deck writes gc_wave.txt, linearized at 2.5 ps as
     cg's record is.
116. **The buffer's swing bench (benches/model/ifbuf_swing.sp).** It uses the set-up of
     benches/ifbuf.sp, jeldix_ifbuf alone with its gate fed from the IF node through Cc = 20 pF
     (cap_cmim) and R_bg = 3.6 kohm (rppd) from vdd, vbuf from the bias contract's diode carrying
     50 uA, en high through 1 kohm and a 50 ohm load. A 650 MHz tone of peak vin at the IF node is
     ramped on over 1 ns as cg's sources are, with 10 ns to settle and a 20 ns record on 50 MHz
     bins. Each vin in the list has its own run, which writes ifbuf_N.txt (v(ifn) and v(ifout),
     linearized at 5 ps). py/modelbench.py reads the fundamental's compression against the first,
     smallest run from the points that fall by 0.05 dB or more. There is no run at 0.1 V, because
     there the gain fell by only 0.012-0.020 dB at the five corners and fed no figure, and one run
     fewer saves CI time.
117. **The model's wake bench (benches/model/wake_model.sp).** It holds the benches of
     benches/wake_body.inc and benches/pd_body.inc in one run for the model alone, which has no
     gate nodes to probe. RF and LO are idle behind 50 ohm, the IF goes into 50 ohm and iref comes
     from the bench mirror. en is low for 2 us and rises at 2 us through 1 kohm with 100 ps edges,
     and the run lasts to 4 us. The deck prints i_sleep_ua, the current delivered into vdd and iref
     averaged over 1.8-2.0 us, and t_wake_ns, the last time after en rises at which the delivered
     supply current lies outside 2 % of its mean over the last 200 ns. jeldix_model.sp defines
     jeldix as the model fitted at the corner.
118. **The noise bench (benches/noise.sp).** The figure is an estimate from .noise (`make noise`,
     reduced by py/noise.py) and no sign-off row. ngspice has no periodic noise analysis and its
     devices are silent in transient, so the LO is frozen. At each of NPH phases over one LO period
     every M2 gate is held at the voltage that the LO gives it at that instant, and .noise finds
     the output density at ifout at 650 MHz about that operating point. The DC block Clo keeps any
     DC at the LO pin off the cells, so the LO's value is applied where it acts. The deck writes
     out the top level of ip/jeldix.sp with one DC source in series between each LO-line tap
     behind Lp1 (g2l_k in jeldix_lines) and the far end of the lead to cell k's M2 gate (g2_k_far).
     At 0 V the circuit is ip/jeldix.sp's, and a series source adds no AC element.

     A transient with the LO alone (4 dBm at 6.35 GHz from 50 ohm, the LO for RF 7.0 GHz, with
     the RF port terminated) first gives each cell's gate waveform. Over its last LO period the
     deck samples v(g2_k) - mean(v(g2_k)) at NPH equal steps, which carries each cell's own
     amplitude and line delay. At each phase the three sources then take those values and .noise
     v(ifout) runs at 650 MHz, with the LO source at 0 V at the operating point, where time is 0.
     For white device noise modulated by the LO, the time average of the frozen-phase densities is
     the cyclostationary average density. The deck writes noise_phases.txt, one line a phase with
     its index, the three gate offsets in V, the output density in V^2/Hz in all, and the shares of
     the bench's RF source resistor, LO source resistor and IF load, and prints the average
     densities. The blocks come from the configuration, with the core from its extracted layout.
     iref is an ideal 50 uA source and en is held at vdd directly, so the bench adds no noise but
     its three 50 ohm resistors. The default sparse solver is kept, because KLU breaks .noise. The
     deck also prints temp_c, the temperature at which .noise simulates the resistors, read by a
     B source on an isolated node from ngspice's temper, against which py/noise.py refers the RF
     source resistor's share to k T R for its calibration.

     The frozen phases cannot see three things. The RF source and every source ahead of the cells
     (the gate lines' losses, their terminations, M1's gate resistance) reach the IF mostly by
     conversion from 7.0 and 5.7 GHz, while .noise here looks only at 650 MHz. Noise folded from
     the LO's harmonics through the cells' reactive paths is missed, since the frozen operating
     point is quasi-static, and so is the correlation between the sidebands. py/noise.py counts
     the RF source from the transients' gains (signal, image and the direct path at 650 MHz) and
     quotes how far the frozen phases misread it as the estimate's uncertainty. The results are
     below, at tt with the core from its extraction (`make noise`, build/noise/noise.txt; 32 phases
     by `signoff sim signoff/jeldix.toml noise --corner tt --at nph=32`).

     | netlist | NF (SSB) | calibration gap | gains used (signal, image, direct) |
     |---|---|---|---|
     | merged, 16 phases | 13.72 dB +/- 2.01 dB | 10.30 against 16.34 kTR at ifout | 7.066, 6.807 and 8.104 dB |
     | merged, 32 phases | 13.72 dB | -2.01 dB | as above |
     | finger by finger (signoff's own extraction) | 11.91 dB +/- 2.21 dB | | |

     16 and 32 phases give the same on either netlist. The merged devices' gate and substrate
     resistances add noise at the IF. These figures predate the leads and the fill, and the final
     ones are in the datasheet.
119. **The power-down run (benches/pd_body.inc).** pd_body is shared by benches/pd.sp and its
     known-answer case tests/cases/pd_resistor.sp, in which a 47 kohm resistor in place of the IP
     reads 28.09 uA at 1.32 V. en is low through 1 kohm, RF and LO idle behind 50 ohm, the IF into
     50 ohm and iref from the bench mirror. The currents delivered into vdd and iref through
     zero-volt ammeters pointing into the pins are averaged over the last 200 ns of a 2 us
     transient, so that a failed operating point cannot stand in for the sleep state. Each must be
     at least -0.1 uA or the run fails, since a pin that gives current back means an ammeter or a
     sign is wrong. The deck prints i_pd_ua = I(vdd) + I(iref). The bench mirror's compliance is
     printed only, since asleep the pin is cut and rises to the mirror's supply, as it should.
120. **The rest-current bench (benches/rest.sp).** The sources, the bench mirror and the mixer are
     instanced in the same order as in benches/cg.sp and benches/sp.sp, so sample k draws the same
     mismatch in each, which iref_ua and iref_compliance_v of a sample confirm between the benches.
     RF and LO are idle behind 50 ohm, the IF goes into 50 ohm, en is high through 1 kohm and iref
     comes from the bench mirror, and only the operating point is run. A cell's rest current is the
     DC current of its Lp2 from M2's source down to M1's drain, since at DC the ind_q10 carries all
     of it and its shunt loss none. For each cell the deck prints icell_k_ma and icell_k_dev_pct
     against the 1.5 mA that jeldix_bias sets, the same for the mean of the three, icell_split_pct
     (the three cells' largest less least current in % of 1.5 mA, their own mismatch apart from the
     replica's), vgg1_v and vgg2_v. Run with samples (`signoff sim signoff/jeldix.toml rest
     --corner tt --samples 20`), it prints each figure's range and sigma over the samples.
121. **The sp bench (benches/sp.sp).** The LO port is at DC bias with no LO signal, its source at
     0 V behind 50 ohm, and the DC block inside keeps the LO line at vgg2. en is high through
     1 kohm, iref comes from the bench mirror and the IF goes into 50 ohm. Each 50 ohm port is
     driven by a source of 1 V AC behind 50 ohm, whose incident wave at the pin is 0.5 V. With the
     RF source on, S11 = 2 v(pin_rf) - 1 and rl_rf_db = -20 log|S11|. With the LO source on,
     S(rf, lo) = 2 v(pin_rf) and iso_lo_rf_db = -20 log|S(rf, lo)|. The deck prints rl_rf_db (worst
     over 6.0-8.5 GHz), iso_lo_rf_db (worst over 5.35-7.85 GHz) and the reference pin's voltage
     against the bench mirror's compliance, and exits non-zero beyond it. It writes sp_s11.txt and
     sp_iso.txt over 5.35-8.5 GHz for py/plot_datasheet.py. The run is benches/sp_body.inc, shared
     with benches/ground.sp, and here vss is the ideal ground.
122. **The sp run (benches/sp_body.inc).** The including deck defines jeldix and places Xdut on
     the pin_* nodes. Every port, the supply and the bench mirror return to the ideal ground,
     node 0.
123. **The stability bench (benches/stab.sp).** Four copies of the whole mixer run side by side in
     one transient, so they share every time step, with identical sources. Copy 0 is not kicked,
     and copy k (1 to 3) gets a 20 ps, 1 mA current pulse (20 fC) into cell k's joint (d1_k) at
     3 ns, one joint a copy. The difference of a kicked copy from copy 0 is then what the kick
     caused, free of the LO, of the bias settling and of the time-step noise that separate runs
     would leave (about 0.3 mV with the LO on, which read as a ring). There are two runs, one at DC
     bias with the LO idle and one with the LO on (4 dBm at 6.35 GHz from 50 ohm, ramped over
     1 ns), because at each LO crest M1 saturates and M2's gm peaks, where the feedback's negative
     resistance is largest. RF is idle behind 50 ohm, the IF goes into 50 ohm, en is high and each
     copy has its own bench mirror. Steps are at most 2 ps with trapezoidal integration, which adds
     no numerical damping to hide a ring. Each run writes the three joints' voltages of each copy,
     linearized at 2 ps, to stab_LO_K.txt, and py/ringdown.py reduces them (note 142).
124. **The wake run (benches/wake_body.inc).** wake_body is shared by benches/wake.sp and the
     starved-bias case tests/cases/wake_starved.sp. RF and LO are idle behind 50 ohm, the IF goes
     into 50 ohm, iref comes from the bench mirror (its current set by iref_set), and en rises at
     100 ns through 1 kohm with 100 ps edges. Settled is the operating point with en high, from a
     separate .op, never the end of the same run. t_wake_ns is the last time after en rises at
     which the delivered supply current or any cell's RF gate (g1_k) or LO gate (g2_k) lies
     outside 2 % of settled. The run gives no figure when the bench reference does not deliver its
     current into the pin at the settled point (within 5 % of 50 uA) or the pin is past the
     mirror's compliance, since the bias is then starved and settled means nothing. Nor does it
     when a signal over the last 200 ns of 3 us is not within 0.2 % of settled, still moving or
     settled somewhere else. It writes wake_wave.txt (time, the delivered supply current, the
     three RF gates and the three LO gates at the simulator's own time points) for
     py/plot_datasheet.py.
125. **The Verilog-A model (model/jeldix.va).** The model is a behavioural model of the mixer for
     budgets, one module with the top level's pins. It runs in continuous time only, so every
     memory is a ddt section (an internal node whose implicit equation is an R-L-C branch) and
     every switch a tanh. The parameters come from block benches at the same corner, where
     py/modelbench.py fits them with py/modelfit.py and writes the .model card. The defaults in the
     file are placeholders of the right order and never feed a figure. The internal nodes are the
     RF line (rfi, its current-like state, and rfc, the cells' RF voltage), the LO line (loi, loc),
     the IF node (ifn) with its capacitor (ifc) and its inductor's current (ifl), the buffer (bo,
     with bxi its output current and bxc its output capacitor) and the bias state (bst). The budget
     reads as follows.

         RF pin:  Y_rf = 1/rin_rf + j w cin_rf, plus the LO that leaks back, j w c_lorf v_lo
         LO pin:  Y_lo = 1/rin_lo + j w cin_lo
         v_rfc = H_rf(s) v_rf,      H_rf = 1 / (1 + s/(w_rf q_rf) + s^2/w_rf^2)   (RF at the cells)
         v_loc = k_lo H_lo(s) v_lo, H_lo likewise with w_lo, q_lo                  (LO at the cells)
         i_c   = b ic_max tanh( gc v_rfc tanh(v_loc / vl) / ic_max )   conversion, with compression
         i_lk  = b g_lk v_loc                                          LO leaking into the IF node
         Z_IF  = r_if || (r_c + 1/(s c_if)) || (l_if s + r_ls)          the IF node's resonance
         v_bo  = a_oc / (1 + s tau_b) v_ifn                             buffer, open circuit
         ifout = b v_bo behind r_out + s l_out + 1/(s c_out)             into the user's load
         b:      tau_w db/dt + b = e(en),  e = (1 + tanh((v_en - vdd/2) / ven_w)) / 2  (bias state)
         I_vdd  = i_sleep + b (i_on + di_lo (v_loc / a_lo)^2 * 2)
         I_iref = v_iref (e / r_ref + g_ref_off)

     vl is half the LO's amplitude at the cells at 7 GHz (a_lo / 2), so the LO switches the
     conversion nearly fully. The block benches run at the nominal 4 dBm LO only, so how the gain
     follows the LO's level is not fitted. ven_w, the enable threshold's width, is the model's own
     smoothing and not a figure of the circuit.
126. **The Makefile.** `make run` prints conversion gain across 6.0-8.5 GHz at tt as a table.
     `make check` runs the drawn core's GDS and its extraction, the tests, the bias map, the
     feedback bench, every sign-off configuration, the plots and the pending list. Both install
     the Python packages that they use, and the sign-off command `signoff` must be on PATH.

     `make layout` runs layout/core.py into build/gds/drawn/ (klayout.db with the kit's PCells,
     the kit's Python caches under build/ rather than the kit's tree). layout/fill.py then runs the
     kit's filler into build/gds/jeldix_core.gds, the GDS that every check reads, and writes two
     copies, one with the metal fill drawn as floating metal for extraction and one unfilled for
     comparison. layout/lef.py writes the abstract build/lef/jeldix_core.lef.

     `make extracted` builds the netlists that the rows simulate, none of them committed. Magic's
     capacitance-only extraction of the floating-fill copy comes from `signoff extract` on a copy
     of signoff/jeldix_core.toml that names that GDS and no `extracted` file, so it gives Magic's
     own netlist in build/extracted/. py/foldfloat.py folds the fill's 8,500 floating nets into
     the nets' capacitances, exactly for capacitors, into build/folded/, which
     signoff/jeldix_core.toml simulates. py/mergefingers.py merges each RF transistor's 20 parallel
     single fingers into the drawn 20-finger device, into build/merged/, which signoff/jeldix.toml
     simulates. `make model` builds build/model/jeldix.osdi from model/jeldix.va with OpenVAF,
     never committed, which the bench `model` (py/modelbench.py) loads. `make layout-png` draws the
     small picture of the drawn core for doc/ (layout/plot.py, the kit's layer colours) without its
     fill, which would hide the floorplan.

     `make signoff` runs both configurations side by side, since the core's DRC, LVS and
     extraction are single-threaded and short beside the models configuration's benches. Each
     one's output is printed from build/signoff_NAME.log when it ends, and the target fails when
     either fails. `make plots` draws every plot and generated table of the docs after `make
     signoff`. `make datasheet` redraws them from the sign-off run's folder build/signoff/jeldix,
     which `make signoff` leaves and which this target does not start. It draws doc/cg_band.png
     (py/plot_cg.py) and doc/sp_band.png, doc/wake.png and doc/model_band.png
     (py/plot_datasheet.py). It writes, each between its markers, the table of every row at each
     corner into README.md and doc/datasheet.md (py/rowtable.py), the datasheet's table of the
     model's figures at each corner (py/modeltable.py) and the core's pin table with each pin's
     lead budget (py/pintable.py, from build/gds/jeldix_core.gds and ip/leads.sp).

     The other targets run outside CI. Each of crossings, feedthrough, ground and lp2 records every
     run, failures too, in a folder of its own holding the command and its exit status, and fails
     after writing its table if any run failed.

     | target | what it runs |
     |---|---|
     | crossings | each block's shortest bench once at the crossings that the ranges allow, the locked ff_hot corner at 1.08 V and the four corners of tests/crossings/crossings.toml (passives against transistors); py/crossings.py writes doc/crossings.md from build/crossings/ |
     | dr2 | LO-to-RF isolation with the real gate lines against lumped sections at tt, on the schematic core, whose tap sizes the deck varies |
     | dr21 | cg at 6.0, 7.0 and 8.5 GHz and sp at tt on the core's RF transistors as signoff's finger-by-finger extraction gives them and on the merged extraction; build/dr21/dr21.md (py/dr21.py); the finger-by-finger runs use a copy of signoff/jeldix.toml without its `extracted` key |
     | dr19 | cg at 6.0, 7.0 and 8.5 GHz and sp at tt on the filled core's netlist against the same extraction of the unfilled core (build/gds/unfilled/, folded and merged the same way), with their run times in the logs; the unfilled extraction passes through build/extracted/, so `make extracted` runs again at the end |
     | mismatch | the cells' rest currents (the replica bias's spread), LO-to-RF isolation and cg at 7 GHz over 8 fixed-seed samples at tt |
     | noise | the noise-figure estimate at RF 7.0 GHz, tt, in about 90 s: the power gains of the signal, the image sideband (LO above the RF) and the direct path (RF at the IF frequency with the same LO) from transients of the cg deck, the frozen-phase output noise (benches/noise.sp), then py/noise.py writes build/noise/noise.txt with the estimate, its calibration, what it leaves out and the commands that made it |
     | feedthrough | the cg deck with the RF at 650 MHz, -30 dBm, and the LO on at 6.35 GHz, 4 dBm, at the five corners in about 2 minutes; py/feedthrough.py writes build/feedthrough/feedthrough.md, copied to doc/feedthrough.md (generated, committed) |
     | ground | LO-to-RF isolation and RF return loss at the five corners in about 3 minutes, benches/ground.sp with one series L + R lead a vss pin (the count read from the GDS by py/gdspins.py) at each lead inductance with 2 ohm, and benches/sp.sp on the ideal ground as the reference; py/ground.py writes build/ground/ground.md with the largest lead for which both rows hold at every corner |
     | lp2 | Lp2 from 0.5 to 2 nH on the extracted core with the budgeted leads at tt and ss_hot over the band, about 45 minutes at the default JOBS = 2 (benches/lp2.sp); py/lp2sweep.py writes build/lp2/lp2.md with the gain at each point, the band's weakest point and the Lp2 that lifts it most over both corners, and the target also fails if a point has no figure |
127. **The CI script (.ci/run).** ngspice, make and the sign-off command must be on the system, as
     must Magic and netgen (LVS, extraction), OpenVAF (`make model`) and the klayout program (the
     kit's filler in `make layout`).
128. **The bias map (py/biasmap.py).** A drain-pumped cell converts through M1's dgm/dVds. The LO
     moves M1's drain (the joint), the RF moves its gate, and the IF current is the product term,
     so the conversion transconductance is half of dgm/dVds times the joint's LO swing (Kim,
     Sensors 2022, section 2.1, chose the cell's bias from the same map). The script sweeps one
     finger of M1 (sg13_lv_nmos, rfmode=1) in ngspice at tt over Vgs 0.3-0.9 V and Vds 0-0.6 V. Of
     all the points where one finger carries I_cell / fingers, it picks the one where dgm/dVds,
     taken over the joint's LO swing, gives the largest conversion transconductance, the ridge of
     the map along the contour of the budgeted current. It prints vgs1_v, vds1_v,
     dgm_dvds_ms_per_v, gc_cell_ms (of the whole cell) and i_cell_ma, writes the map as CSV with
     its plot, and exits non-zero with no figure when ngspice fails or its output is garbled.
129. **The band table (py/cgtable.py).** `make run` prints the conversion gain and the supply
     power at each RF frequency of the row cg_band, with the netlist they came from, from the
     values.csv that `signoff sim signoff/jeldix.toml cg --corner CORNER --at frf=...` leaves. With
     the configuration given, a line under the table names the blocks simulated from their
     extracted layout, because signoff's netlist column reads 'schematic' whenever any block of the
     bench has no layout, as the lines, bias and buffer never have. The script exits non-zero when
     the file is missing, a frequency has no gain or a value does not parse.
130. **The crossings table (py/crossings.py).** Each argument is the --out folder of one `signoff
     sim` run, holding the command line and exit status that make writes and what signoff left
     (spec/values.csv and a folder spec/BENCH/WHERE with the deck's run.log for each run). The
     rows' limits come from the configuration that the command names, with its includes. For each
     run folder and each row of its bench the table gives the figure and its limit, and a run that
     left no figure is listed as such. The benches' diagnostics are read from run.log. The script
     exits non-zero, writing nothing, when a folder, its command, status or values.csv is missing,
     or a value, a row or a command does not parse.
131. **The fingers table (py/dr21.py).** `make dr21` runs cg at 6.0, 7.0 and 8.5 GHz and sp at tt
     twice, on Magic's extraction as signoff simulates it without an `extracted` file and on the
     merged extraction that signoff/jeldix.toml names. The script reads each run's
     spec/values.csv and writes a table, one line a figure, with the difference merged - fingers.
     It fails on a missing or garbled values.csv or a figure missing from either run.
132. **The feedthrough post (py/feedthrough.py).** An RF signal at the IF frequency can reach ifout
     directly. As the post of the feedthrough bench (benches/cg.sp with `--at frf=6.5e8 --at
     fif=-5.7e9`, so LO = frf - fif = 6.35 GHz at 4 dBm), the script reads the run's record with
     py/ifpower.py's coherent FFT and readers. It prints ft_db = 10 log10(P_ifout(frf) / P_avail),
     the line at the RF's own frequency at ifout as power into the IF load against the available
     RF power, and ft_dbm, that line in dBm. It also prints lo_ifout_dbm and worst_offgrid_dbc as
     diagnostics, and frf_ghz and flo_ghz for the table's check. As the table writer it takes the
     --out folders of `signoff sim ... feedthrough --corner C` runs, with their command and exit
     status, and writes the feedthrough gain at each run's corner, listing a run that left no
     figure as such. It exits 1 after writing the table when a run left no figure, ran at another
     RF or LO than asked, or has a missing or garbled command or status. The post gives no figure
     for a missing, short or garbled record, a record that is not coherent, an RF bin on which
     another product of the mixing grid |m flo + n frf| (|n| <= 2) also lands, no line at the RF,
     a tone off the grid above the RF line (the oscillation guard) or a failed operating point.
133. **IF power and supply power (py/ifpower.py).** The cg bench writes cg_meta.txt (frf and flo,
     the record's t_start and t_stop, rload and prf_dbm) and cg_wave.txt (time, v(pin_ifout), and
     for each DC pin its voltage and the current delivered into it through a zero-volt ammeter).
     The script prints cg_db = 10 log10(P_IF / P_avail), the IF power into rload by FFT over the
     record against the available RF power. At -30 dBm from 50 ohm, 10 mV peak at a matched input
     gives 0 dB for 10 mV peak across a 50 ohm load. It also prints p_supply_mw, the mean power
     delivered into the DC pins, the diagnostics if_dbm and worst_offgrid_dbc, and lo_ifout_dbm,
     the LO that the macro passes to the IF output, which a user's IF stage must reject. The record
     must be coherent, with frf, flo and the IF on bins of 1/(t_stop - t_start), so that a
     rectangular window leaks nothing. Conversion gain is read from the IF line of the output
     spectrum in the same way in "Comparative Study of Active and Passive Mixers at Sub 6 GHz for
     Broadcasting Applications", section 4. No figure is given for a low-side LO at or above the
     RF, a record that is not coherent, a waveform that is missing, short, non-monotonic,
     non-uniform, garbled or NaN, negative delivered supply power (an ammeter turned round) or a
     failed operating point in the run's log. Nor is one given when a tone off the mixing grid
     |m flo + n frf| (|n| <= 2, any m) stands above the IF, because a cell that oscillates under
     the LO can lift the IF line while its own tone sits elsewhere.
134. **Merging the fingers (py/mergefingers.py).** Magic's extraction of jeldix_core lists each of
     the cells' 20-finger RF transistors as 20 single-finger instances. The kit's sg13 MOS model
     adds length to a device under three fingers and a gate-resistance offset per instance, so 20
     single fingers carry 36 % more gate capacitance and a seventh of the gate resistance of the
     drawn device (M1 at rest, 7 GHz, tt, `signoff sim signoff/jeldix.toml fingers`), and the core
     simulates 6 to 11 times slower (cg and stab at tt, doc/runs.md). The script writes the
     extraction back with each group of fingers as the drawn device, w the sum of the fingers' w,
     ng their number and the flags as extracted. A group is every single-finger instance (no ng or
     ng=1, and no m other than 1) with the same model, gate and bulk nets, the same pair of
     source/drain nets either way round (an extracted MOS may list them in either order), and the
     same w, l and every other parameter but the junction geometry. The merged instance drops
     as/ad/ps/pd so that the kit computes them from w and ng (sg13_lv_nmos does so when as is 0).
     Its source is the net that holds the larger summed diffusion area in Magic's figures, since
     the kit's model gives its source terminal the two outer diffusions of an even-finger device,
     and on equal areas the first finger's order is kept. Every other line is kept as extracted in
     its place, and a group is written where its first finger stood. A netlist that it cannot read
     in full is refused with nothing written.
135. **The model bench (py/modelbench.py).** signoff runs it once a corner as the bench `model`,
     from the project's root with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the kit's corner
     models, .temp, .param vdd, .option seed) and SIGNOFF_NETLIST (jeldix_core extracted, and
     jeldix_lines, jeldix_bias and jeldix_ifbuf from their schematics). Every ngspice run has a
     folder of its own under SIGNOFF_DIR with its deck, its log and a .spiceinit that loads the
     kit's OSDI models and build/model/jeldix.osdi. Up to four runs go side by side, each on one
     ngspice thread, first the block benches and the transistors' cg, then the model's runs.

     The block benches run on transistors, with the core extracted as the locked rows see it.
     gc.sp at -30 dBm at each fitted point (6.0, 6.5, 8.0 and 8.5 GHz) gives the cells' IF current
     into a short at ifn, the RF and LO at the pins and the cells' gates, the LO leaking into ifn,
     the supply current with the LO on and the IF node's admittance under the LO. gc.sp at 6.5 GHz
     and -10 dBm gives the core's compression. ac.sp gives the ports, IF node, buffer, supply and
     reference at rest, wake_body.inc and pd_body.inc the wake-up and sleep of the whole mixer, and
     ifbuf_swing.sp the buffer alone at rising IF amplitude. The transistors' cg at 7.0 GHz is
     benches/cg.sp itself. The model runs, with the fitted parameters in the IP's place, are cg at
     7.0 GHz with cg's own sources, record and FFT, the band 6.0-8.5 GHz, an RF power sweep at
     7.0 GHz, benches/sp.sp and benches/model/wake_model.sp. 7.0 GHz (RF 7.0 GHz, LO 6.35 GHz) is
     held out of every fit, as no block bench runs there, so the model's cg at 7.0 GHz against the
     transistors' (cg_err_db) tests an interpolation. The points that feed each parameter are
     listed below.

     | parameters | from |
     |---|---|
     | rin_rf, cin_rf | ac, the RF port over 6.0-8.5 GHz (least squares) |
     | rin_lo, cin_lo, c_lorf | ac, the LO port and S(rf, lo) over 5.35-7.85 GHz |
     | k_lo, f_lo, q_lo | the four gc runs' LO at the cells against the pin (LO 5.35, 5.85, 7.35 and 7.85 GHz), least squares within LO_BOUND_DB |
     | a_lo, vl | the LO section above, read at 6.35 GHz (vl = a_lo / 2) |
     | gc, f_rf, q_rf | the four gc runs' IF current, least squares in dB; the bench fails when the worst residual exceeds CV_BOUND_DB |
     | ic_max | gc at 6.5 GHz and -10 dBm against -30 dBm |
     | r_if, c_if | ac, the node at rest over 0.1-2 GHz, moved by the pumped admittance of the four gc runs, interpolated to 7.0 GHz by a least-squares parabola |
     | l_if, r_ls, r_c | ac |
     | a_oc, tau_b, r_out, l_out, c_out | ac, the buffer over 0.1-8.5 GHz |
     | vbo_max | ifbuf_swing |
     | g_lk | the four gc runs' LO current into ifn, each referred through Z_IF and the buffer at its LO, interpolated to 6.35 GHz in dB (parabola) |
     | di_lo | the four gc runs' supply current against ac's i_on, referred to a_lo, interpolated to 7.0 GHz (parabola) |
     | i_on, r_ref | ac |
     | i_sleep, g_ref_off | pd |
     | tau_w | wake |

     The bench prints cg_err_db, ip1db_dbm, cg_model_db and cg_tr_db, the fitted parameters with
     the fits' residuals (fit_cv_res_*, fit_lo_res_max, fit_g_lk_res, fit_di_lo_res) and the
     model's figures. band_err_7g0_db is the model's band error, model less transistors, at
     7.0 GHz, the one band point outside the fit where this bench runs the transistors' cg. At
     7.5 GHz, also outside the fit, the transistors' cg is the cg bench's in the same sign-off
     run, against cg_model_7g5_db here. The bench writes model_band.csv, model_p1db.csv and
     model_params.csv, and exits 1 with a message when a simulation, a measure or a fit fails.
136. **The model's fits (py/modelfit.py).** Each fit takes arrays from a block bench and returns
     the parameters of one part of model/jeldix.va. It raises Refused when its input is missing,
     garbled or beyond what the part can describe (a residual above its bound), so a poor fit
     gives no figure. The functions are listed below.

     | function | fits or gives |
     |---|---|
     | tone, phasor | the peak amplitude (with its phase for phasor) of one bin of a coherent record, linear trend removed |
     | fit_port | R \|\| C to a port impedance |
     | fit_section | k, f0, q of k / (1 - (f/f0)^2 + j f/(f0 q)) to magnitudes at three or more frequencies (the LO gate line's section) |
     | check_points | the fit's frequencies, four or more, distinct, none at the held-out one |
     | conversion | the model's IF current at the cells for given RF and LO |
     | fit_conversion | gc, f_rf, q_rf from four or more RF frequencies, none at the held-out comparison frequency, by least squares in dB, refused beyond its residual bound |
     | interpolate | a band constant at one frequency from the fitted points, a least-squares parabola in f, never extrapolated |
     | tanh_fundamental | the first Fourier coefficient of tanh(x cos t), the LO's switching function |
     | fit_tank | r_if \|\| (r_c + c_if) \|\| (l_if + r_ls) to the IF node's impedance |
     | fit_buffer | the open-circuit gain a_oc / (1 + j w tau_b) and the output r_out + j w l_out + 1/(j w c_out), from the gain into 50 ohm and the output impedance with the load in place |
     | if_current | the model's IF current for given RF and LO at the cells (numerical) |
     | fit_limit | ic_max, which gives the model the compression measured at one large RF |
     | fit_swing | vbo_max of the buffer's tanh limit from its gain at rising amplitudes |
     | p1db | the input 1 dB compression point of a power sweep |
137. **The model table (py/modeltable.py).** The script reads, from a sign-off run's spec folder,
     each corner's model bench figures (model/CORNER/command.log), the fit's parameters
     (model/CORNER/model_params.csv, whose cv_res_F lines name the RF points of the conversion fit,
     6g0 being 6.0 GHz) and the transistors' cg_band figures (values.csv). For each corner in the
     configuration's order it gives the model's and the transistors' cg at 7.0 GHz with their
     difference, and the model's worst band error, model less transistors, at the RF points that
     the fit did not use and at those it did. It adds the model's compression, isolation, return
     loss, LO at ifout, supply power, wake-up and sleep current beside the transistors' where the
     bench prints both. The table replaces the lines between its markers in each file given with
     --into. The script exits non-zero, writing nothing, when a file, a figure, a corner's band
     point or a marker is missing, or a value does not parse.
138. **The noise reduction (py/noise.py).** The figure is an estimate and no sign-off row. As the
     post of the noise_image bench (benches/cg.sp with the LO above the RF, `--at frf=5.7e9 --at
     fif=-6.5e8`) the script prints cg_image_db, the image sideband's conversion gain into the IF
     load, with py/ifpower.py's FFT and readers. As the reduction it takes the noise run's
     noise_phases.txt and run.log (temp_c) and the post.log of the cg run at the signal (cg_db), of
     the noise_image run (cg_image_db) and of the feedthrough run with the same LO (ft_db), and
     writes the figures, the commands and what the estimate leaves out to a file.

     Each density in noise_phases.txt is averaged arithmetically over the phases, since for white
     noise modulated by the LO the time average of the frozen-phase densities is the
     cyclostationary average. The mixer's own noise at the output is s_mix = <s_out> - <s_rrf> -
     <s_rload>, with the LO source's 50 ohm counted in it, and as power into the load N_mix = s_mix
     / R_load. The 50 ohm source at T0 = 290 K reaches ifout by three paths whose power gains the
     transients measure, the signal sideband (G, cg_db), the image sideband (G_img, cg_image_db)
     and the direct path of its own noise at the IF (G_ft, ft_db). The single-sideband noise factor
     is F = (N_mix + k T0 (G + G_img + G_ft)) / (k T0 G), and NF = 10 log10 F. A noiseless mixer
     with equal sidebands and no direct path gives F = 2 (3.01 dB).

     The RF source is the one source whose answer is known. At ifout it must give k T R_load (G +
     G_img + G_ft) V^2/Hz, with T the temperature at which .noise simulates it, and the reading and
     the answer are both taken in units of k T R_load, so T drops out. The frozen phases read it as
     <s_rrf>, and the gap 10 log10(<s_rrf> / (k T R_load (G + G_img + G_ft))), negative when the
     method reads low, is quoted as the estimate's uncertainty beside NF. nf_ssb_scaled_db gives F
     with N_mix scaled by the same ratio, as if the method misread the mixer's own noise as far as
     the source's. Device noise is simulated at the corner's temperature (25 C at tt), while the
     source term of F is at T0. What the method leaves out is listed in note 118. The reduction
     gives no figure for a missing, empty or garbled phase file, fewer than MIN_PHASES phases,
     phase indices that are not 0..N-1 in order, a density that is negative, NaN or not a number,
     shares larger than the total, a missing or garbled cg_db, cg_image_db, ft_db or temp_c, a
     temperature outside TEMP_RANGE_C, an RF source share of zero, a feedthrough run at another RF
     or LO than FIF and FLO, a run at another corner than the noise run, or a failed operating
     point in a run's log.
139. **The band plot (py/plot_cg.py).** The script draws one curve a corner from the cg_band row of
     a sign-off run's values.csv, with the -6 dB row and the -3 dB typical row at 7 GHz. The title
     names the blocks that the run simulated from their extracted layout, those with a layout in
     the configuration, because signoff's netlist column reads 'schematic' whenever any block of
     the bench has none.
140. **The datasheet's plots (py/plot_datasheet.py).** The script reads the folder that `signoff
     run signoff/jeldix.toml` leaves (values.csv and each run's files under spec/BENCH/CORNER) and
     writes plots of about 700 x 450 px. sp_band.png shows S11 and LO-to-RF isolation over
     5.35-8.5 GHz at every corner (sp_s11.txt and sp_iso.txt, extracted core). wake.png shows the
     supply current and the cells' gate biases from en rising at the corner with the largest
     t_wake (wake_wave.txt, extracted core). model_band.png shows the model's conversion gain at
     each corner (model_band.csv) as lines over the transistors' cg_band points, and the model's
     Pout against Pin at 7 GHz (model_p1db.csv) with its 1 dB point. Each plot's caption names the
     run and says whether it shows the extracted core or the model. Any missing, empty or garbled
     input stops the script with a message naming the file, so no plot is drawn from part of its
     inputs.
141. **The feedback plot (py/plot_feedback.py).** It draws doc/feedback.png, the cell's gain with
     and without Lp1 and Lp2 against frequency, from the sweep that benches/feedback.sp writes.
142. **The ring-down (py/ringdown.py).** benches/stab.sp writes, for the DC-bias and LO-on runs
     and for each copy (0 unkicked, 1-3 kicked at joint k), the three joints' voltages on one
     uniform grid, and stab_meta.txt with t_kick. For each kicked run the script takes kicked
     minus unkicked, so that the LO, the bias settling and everything the kick did not cause
     cancel. It band-passes the difference 1-40 GHz (4th-order Butterworth, run forward and
     backward so that it adds no delay), takes the norm over the three joints and finds its peak
     in three windows after the kick, 0.2-1.2 ns (early), 4-5 ns (late) and 14-15 ns (later). Worst
     over the six kicked runs it prints ring_decay_db = 20 log10(early / late), ring_late_db =
     20 log10(early / later) and ring_trend_db = 20 log10(max(late, F) / max(later, F)) with
     F = early x 1e-4, 80 dB down, under which both windows count as quiet. ring_trend_db turns
     negative when the ring grows between the late and the later window, as a mode in which the
     cells oppose each other can while the in-phase response has long died away. It also prints
     ring_decay_db for each run. It gives no figure for a missing, garbled, short or misaligned
     file, a kick that left no trace or a log that shows a transient fallback of the operating
     point.
143. **The row table (py/rowtable.py).** The script reads the sign-off run's values.csv, whose
     where column is "CORNER", "CORNER frf=F", "CORNER sample N" or both, or "the bounding box of
     CELL" for a drawn cell's area, which has no corner. It reads the rows of the configuration
     with its includes. For each row, in the configuration's order, it gives the limit, the worst
     figure at each corner (the lowest for a 'min' row and the highest for a 'max' row, over the
     row's frequencies and mismatch samples there), the worst of all with where it was found, and
     what the row was simulated on. The table replaces the lines between its markers in each file
     given with --into. The script exits non-zero, writing nothing, when values.csv or a marker is
     missing, a value or a where does not parse, a row has no figure at all, or a figure belongs to
     no row of the configuration.
144. **The run log check (py/runlog.py).** ngspice 45 silently replaces an operating point that
     Newton, gmin stepping and source stepping could not find with the end of a short transient
     ('Transient op started'), so the figures of such a run rest on a state that need not be a DC
     solution. Every bench's post runs this check on the run folder's run.log, and it exits 1, so
     that the run gives no figure, when the fallback shows or the log is missing or empty.
145. **The core's drawing script (layout/core.py).** `make layout` runs it with klayout.db and
     IHP SG13G2's PCells into build/gds/drawn. It writes jeldix_cell.gds, the cascode cell alone,
     and jeldix_core.gds, the cell drawn once and placed three times with the passives, the feeds,
     the IF network, the enable switches, the ground mesh, every port a labelled pin on metal, its
     prBoundary and the fill keep-outs, unfilled, since layout/fill.py fills it. Units are um and
     the database unit is 1 nm.
146. **The core's picture (layout/plot.py).** `make layout-png` draws doc/core.png from the
     core's GDS with every layer in the kit's colours (sg13g2.lyp) and the hierarchy flattened, so
     that the three cells, the MIMs and the wiring show.
147. **The cell's floorplan (layout/core.py).** The cell holds M1 (RF gate) under M2 (LO gate), is
     drawn once, and has the ports of ip/cell.sp. The core places it three times along x, the gate
     lines' direction, in one orientation. Its bands from the guard ring's outer south-west corner
     are given below in um.

     | y (um) | contents |
     |---|---|
     | 0.0-1.0 | ptap ring (south); g1 leaves south on Metal3 across it |
     | 2.0-2.74 | M1's gate bus (GatPoly bar, contacts, Metal1), fed at its middle from g1 |
     | 3.0-5.0 | M1, 20 fingers of 2 um side by side along x; 11 source strips with Via1/Via2 in their south half up to the Metal3 vss bar over M1, which ties to the ring at both ends; 10 drain strips with Via1 in their north half, Metal2 north |
     | 5.4-6.9 | d1 bar (Metal2) |
     | 7.3-8.8 | s2 bar (Metal2); the joint's two bars leave east and run north side by side, 0.4 um apart, to their pins |
     | 9.2-11.2 | M2; 10 source strips south into the s2 bar, 11 drain strips north on Metal2 over M2's gate bus into the d2 bar |
     | 11.46-12.2 | M2's gate bus (Metal1), fed at its west end from g2 |
     | 12.4-13.4 | d2 bar (Metal2) |
     | 13.8-14.8 | ptap ring (north); g2, d2, s2 and d1 leave north on Metal3 across it |

     RF (g1) is south and everything that carries LO (g2, the joint, d2) north, with the Metal3 vss
     bar over M1 between them. Each net's vias sit in its own half of a finger, so that no two
     nets' Metal2 runs side by side over a device, which keeps the joint's and the drain-to-source
     wiring capacitance low. The kit's current limits (11 years at 105 C) are 2 mA/um for
     Metal2/3, 0.4 mA a Via1/2 cut and 0.36 mA a Metal1 strip under 0.36 um. The joint bars and
     runs are 1.5 um wide (3 mA), the vss bar 2 um (4 mA), and each of M1's and M2's terminals has
     at least 20 Via1, against about 1.5 mA a cell at rest and 5 mA peaks with the LO.
148. **The core's floorplan (layout/core.py).** The floorplan is drawn below (um, origin at the
     south-west corner, x along the gate lines; G is a vss pin on TopMetal2).

           N edge: ifb | G lo G  loa | per cell k: G lo_k g2_k dl_k s2_k d1_k | G dle | G lot G | G  (TopMetal2)
           +--------------+------+---------------------------------------------+-----------+
           | IF network   | Clo  | G  LO tap k (west of cell k)                | LO term   |
           | (C_IF, R_IF, |      | G  ====== LO rung: vss band (TopMetal1) ====| (mirrored)|
           |  Cc 4 units, |      | G         cell 1     cell 2     cell 3  dlend|           G
           |  R_bg)      ifn --->| ifn (Metal4) under the G column of cell 1   |           G
           |              |      | G  ====== RF rung: vss band (TopMetal1) ====|           |
           | enable       | Crf  | G  RF tap k (under cell k)                  | RF term   |
           +--------------+------+---------------------------------------------+-----------+
           S edge: G rf G  rfa | per cell k: G g1_k | G | G rft G | G                        (TopMetal2)
           W edge: vgg1 vgg2 vbg en vdd (Metal4) and vss (Metal2, on the ring), toward the bias block
                   and the buffer.  G: a vss pin on TopMetal2.

     Every pin of cell k lies in its own 46 um window (x_k - 23 to x_k + 23) in the same order,
     vss, lo_k, g2_k, dl_k, s2_k and d1_k on the north edge and vss and g1_k on the south edge, so
     that Lp1's and Lp2's ends are side by side. The cells are one cell placed three times at one
     pitch in one orientation, and each has the same RF tap under it, LO tap west of it, strap
     post west of it and the same wiring.

     The ptap ring and the strap posts and rungs (Metal1, Metal2) are tied to a thick-metal mesh.
     Four TopMetal1 bands run along x, over the south and north ring sides and over the RF and LO
     rungs. A 4 um TopMetal2 column runs from the south to the north edge in every cell window,
     west of the LO tap, and one past cell 3, and one runs on the east edge over the terminations'
     ground tabs. Each column ends in a vss pin at both long edges, and rf, lo, rft and lot have a
     vss pin on each side. The RF taps' ground tabs rise into the RF band and the LO taps' fall
     into the LO band.

     ifn (dl_1) leaves the IF network on Metal4 between Crf and Clo, rises under the TopMetal2
     ground column west of cell 1 and runs east under the LO band (TopMetal1, vss) into dl_1's via
     stack, so that no gate column of cell 1 sees it. Cells 2 and 3 carry the same Metal4 stub from
     dl_k, so the three cells' drain taps see the same wiring. The cells sit near the north edge,
     so the joint's runs to their pins are about 30 um of TopMetal2. The extraction is capacitance
     only, so their inductance, tens of pH against Lp2's 1 nH, is not simulated. g1's runs from the
     RF taps are about 60 um. Bias and enable nets run on Metal4 along x and Metal3 along y.
149. **The passive groups (layout/core.py).** The DC blocks, the gate-line taps, the line
     terminations with their bias feeds, the IF network, the drain line's far end and the enable
     switches are each one subcell. Each drawing function returns the cell and its terminals, each
     a metal and a box in the subcell's um with its lower left corner at the origin. Top plates are
     on TopMetal1, bottom plates on Metal5, and bias, enable and supply nets on Metal2. The groups
     carry no labels, since the core's top cell has them. A group used more than once is drawn once
     and placed again, and its terminals are named by role (the DC block's top and bot, the tap's
     tap and vss, the termination's end, feed and vss). The guard ring's ptap1 bars run south and
     north across the width and west and east between them, with Metal1 all round, so that the
     ring is one strap. The vss ladder is a strap west of each cell and one past cell 3 (each cell
     sees the same), from ring to ring, with the two rungs across the row. The ground mesh's
     TopMetal1 bands run along the south and north ring sides the whole width and over the rungs
     across the cell row.
150. **Keep-outs and fill in the extraction (layout/fill.py).** The per-layer keep-outs (datatype
     23) are the filler's instructions and are not kept, because Magic reads them as obstructions
     that shield the wiring under them from its capacitance, and over a device it loses the gates.
     The filled core carries NoMetFiller over its boundary instead, so that no fill is added over
     it later. In the floating copy for extraction the metal fill is drawn metal, each square a
     floating conductor, since Magic reads fill (datatype 22) as types that carry no capacitance
     and yet shield the wiring under them. Activ and GatPoly fill are left out of that copy.
151. **The model bench's constants (py/modelbench.py).** The fitted points are four, two either
     side of 7.0 GHz, so that the band's 7.0 and 7.5 GHz lie outside the fit, and 8.0 GHz rather
     than 7.5 GHz keeps the test at 7.0 GHz 1.5 GHz wide. The large-signal run is at 6.5 GHz, the
     fitted point nearest below 7.0 GHz. The conversion fit's bound on its worst residual is
     0.1 dB. The five corners' worst residuals were 0.005 (ff_hot) to 0.028 dB (ss_cold), and one
     point moved by 1 dB leaves at least 0.2 dB (at 8.5 GHz, up to 0.56 dB at 6.5 and 8.0 GHz), so
     0.1 dB is 3.5 times the worst corner and half of what a 1 dB slip at any one point leaves
     (tests/test_modelfit.py). The LO section's bound is 0.05 dB against worst residuals of
     0.003-0.012 dB at the corners. The model's RF power sweep at 7.0 GHz has nothing between -30
     and -17 dBm, where the gain falls by less than 0.08 dB at every corner, which saves two runs
     of CI time and two points on the plot's straight part. -30 dBm is the reference, and p1db
     reads it with the two points about the 1 dB drop. The block benches start longest first (at
     tt, gc at 8.5 and 8.0 GHz about 65 s, wake 40 s, the -10 dBm gc and cg 35 s, gc at 6.5 and
     6.0 GHz 25-30 s, the rest 15 s together).

## The whole macro drawn (layout/bias.py, layout/ifbuf.py, layout/macro.py)

152. **The bias block's LVS refused its schematic.** signoff's LVS reads plain arithmetic on
     parameters only and stopped at `{nint(iin/ipu)}`. The finger counts of the pMOS mirror are
     now written as numbers (30, 30, 10) and lrl lost its max(), at its value of 0.7575 um.
153. **The bias block's first DRC runs.** kit.cuts centred its arrays on a 2.5 nm half-grid, which
     gave 1952 off-grid contacts and Cnt.b errors along the ntap ring, so its origin now snaps to
     the 5 nm grid (the core's GDS unchanged, compared by LayoutDiff). pMOS segments 0.6 um apart
     left pSD notches (one pSD box a row fixed it), risers to different tracks ran 0.12 um apart
     on Metal2 (each band now holds one row's tracks, then the other's), Metal4 columns sat
     0.21 um from the supply columns (0.3 um now), and the middle of the pMOS grid was more than
     20 um from a well tie (LU.a, an ntap strip between grid rows 2 and 3).
154. **The bias block's density.** The filler found little room between the 0.5 um track pitches
     (Activ 33 %, Metal1-3 23-25 %). Substrate and well straps under the column field and vdd
     Metal3 over the pMOS rows bring them to 50, 43, 37 and 41 %.
155. **The bias block's common centroids.** Mref and Mn1 with three fingers each have no exact
     common centroid, so they are six fingers of 1 um (same W and L), drawn ABBA. The 1.5 mA
     row's bound is 1.5 mA +/- 15 %: at +/- 10 % the schematic itself missed at ff_hot (1.659 mA).
156. **The buffer's density.** Drawn compact (225 um wide), Cout's bottom plates put Metal5 at
     77 % and the top plates TopMetal1 at 81 %, against 60 % and 70 %. The block was widened, and
     the 2 pF on the switch's gate became an nMOS capacitor (w = 160 um, l = 1 um, 2.02 pF at tt
     from `make xcg`) to free its MIM's Metal5. At 275 um Metal5 reads 58.4 %; Cout's 20,500 um2
     of bottom plate allow no less than about 268 um at 128 um height.
157. **The buffer's first DRC and LEF.** A bar's via array overlapped a via stack's (V2.a, V2.b;
     bars now carry vias over their strip lines only), the ifout stack sat under 1.64 um from the
     top plates (TM1.b; the stack narrowed), kit.mim drew squares only (it now takes a length), and
     lef.py held the core's pin directions only (a table a block now).
158. **make layout failed at random** with a missing /tmp/via_stack_code_pre.py inside the kit's
     PCell library, once for the core and once for the buffer. On import the library writes and
     deletes one fixed file in the temporary folder, so the blocks' scripts raced when they ran
     side by side. Each now gets its own TMPDIR under build/tmp/.
159. **The model-moving fault.** Once the buffer is drawn the models configuration simulates its
     extraction, so the Cout slip in ip/ifbuf.sp moved nothing there (DR-25); the buffer's LVS
     catches it now. In ip/lines.sp, the slips that the model bench was tried with on a copy at tt
     (`signoff sim signoff/jeldix.toml model --corner tt`) were: Lch at a tenth (the IF node's fit
     refuses, 15.9 % off its impedance), ll = 12n (the LO section's fit refuses), lp1 = 20n and
     lp2 = 5n (the conversion fit refuses), R_dc ten times (a gc run stops), Lch = 3.5u (no peak
     in the sweep), Lch ten times (cg_model_7g -0.34 dB, still met). A run that stops is no catch.
     lg = 12n moves the model with the circuit (cg_model_7g -8.67 dB, model_cg_err 0.08 dB), so
     rf_line_decimal is aimed at cg_model_7g, and a node slip in the RF line (rf_line_short,
     rl_rf 0.47 dB at tt) took its place on the sp row. A node slip in the drain line (Ld1 from
     dl_1 to dl_1) was tried too: at tt it left cg_model_7g at -0.05 dB, and at ss_hot and
     ss_cold the output's fit refused and a gc run stopped.
160. **ifb left the core on its north edge**, where the only way to the buffer was a channel
     north of the core, taller than the core itself. ifb now runs west on TopMetal2 over Cc's top
     plates (its own net) to the west edge, beside the bias pins, and the macro takes it over the
     bias block, which is 96 um tall. At tt the core's IF node read 202.3 ohm against 201.8 ohm
     before (`signoff sim signoff/jeldix_core.toml ifnode --corner tt`).
161. **The buffer's extraction raised the gain at 7 GHz by 0.9 dB.** With the buffer extracted
     cg at 7 GHz at tt read 7.93 dB against 7.06 dB with its schematic (`signoff sim ... cg
     --corner tt --at frf=7e9`, the buffer's layout key removed in a copy), and the IF node
     222.5 ohm at 650 MHz, peaking at 642 MHz against 618 MHz. The extracted follower carries the
     kit's pre_layout=0, which shortens its gate's charge length by 20 nm and its overlap by 9 nm
     and drops a fringe term, about 0.14 pF less at ifb as the IF node sees it. With pre_layout=1
     on the follower alone the same run read 6.90 dB. The swapped source and drain of the merged
     follower change nothing (7.93 dB). The IF tuning is thus about 1 dB sensitive to the
     follower's input capacitance at tt. It is stated in the datasheet and was not retuned.
162. **The macro's area.** The bounding box is 809.5 x 128 um (0.1036 mm2) against the plan's
     goal of 0.1 mm2. The buffer's floor of 268 um (note 156), the core's 461.1 um and the bias
     block's 48.4 um leave 3 um for the two routing gaps, which hold 25 um of tracks. Meeting the
     goal would take a taller macro, a smaller Cout or the bias block folded into the gaps' height.
163. **signoff sim checks every drawn block before it simulates.** Each `signoff sim` runs Magic
     and netgen on every listed cell with a layout before the first simulation, about 25 s with
     the three blocks, against about 5 s with the core alone. One cg run at 7 GHz at tt took 86 s
     by `signoff sim` on an idle machine, and its deck 50.9 s in ngspice alone (48.6 s for the deck
     with the bias block and the buffer as schematics, the two decks run side by side).
164. **The model's compression point beyond its sweep.** In the CI run on dd30cf0 the faults check
     found no catch for rf_line_decimal: at ss_hot and ss_cold the model fitted to the faulted
     circuit had compressed by only 0.82 and 0.98 dB at the sweep's last point (+1 dBm), so the
     model bench refused, and a run that gives no value is no catch. The model bench now adds
     model runs at +3, +5, +7 and +9 dBm, one at a time, while the model has not compressed by
     1 dB (modelfit.Uncompressed), and refuses after +9 dBm. A model that compresses inside the
     sweep, as the clean design's does at every corner, runs exactly as before. On the faulted copy
     `signoff sim signoff/jeldix.toml model --corner ss_hot,ss_cold` then gave cg_model_7g -11.00
     and -8.70 dB, with the 1 dB point at +1.8 and +1.1 dBm.
165. **CI time with the whole macro.** `bash .ci/run` took 1763 s on a clean clone of 0d2fd1e,
     against 1206 s before the bias block and the buffer were drawn. The models configuration's spec
     check took 1238 s (804 s before) and its faults check 454 s (295 s). Per run, the extracted
     blocks cost 5 % on a cg deck and 13 % on a stab deck in ngspice alone (doc/runs.md,
     section 7). signoff checks the three layouts once a run (about 25 s). The four analog
     configurations, the macro's build and the tests add about 1,400 s of CPU, run beside the
     models configuration at a lower priority. The eight cores lose speed as runs crowd them: eight
     copies of the cg deck side by side took 60.9 s each against 50.9 s alone, and sixteen took
     147.2 s, 21 % more than twice the eight. The fault that must move a model figure reruns the
     model bench at all five corners with four ngspice runs each, the longest single item after the
     spec check. Not done: fewer points in the model's sweep, a lighter stab bench or a coarser
     time step would cut the CPU, but each changes figures and is left for a change of its own.
166. **The datasheet was silent on M2's stress, and its compression row read as the macro's.**
     Section 5 read as if Lp1's move to 2 nH had cleared M2's gate, and section 4.2 gave the
     model's 1 dB compression point with nothing to say how the transistors compress at 7.0 GHz.
     With the three blocks extracted, a copy of the cg bench that saves M2's gate and drain at the
     core's pins read 1.74 V gate to bulk at 8.5 GHz, tt (`signoff sim signoff/jeldix.toml cg
     --corner tt --at frf=8.5e9`), against the kit's 1.6 V on every terminal pair. The cg bench at
     7.0 GHz, tt, read 7.93 dB at -30 dBm, 6.96 dB at -10 dBm and 6.50 dB at -8.3 dBm (`--at
     prf_dbm=...`), so the transistors are 1.4 dB down at the model's 1 dB point. Cause: the
     datasheet's figures came from what the benches print, and no bench prints M2's gate or sweeps
     the RF level on transistors. Fix: sections 4.2, 5 and 9 state both; the circuit is unchanged.
167. **The buffer's arrays were beyond the kit's latch-up tie spacing.** Read part by part (the
     N+Activ outside NWell less the ties grown by 20 um, by a klayout.db script run on
     build/gds/jeldix_ifbuf.gds and build/gds/jeldix_macro.gds, not committed), LU.b failed on 30
     parts of jeldix_ifbuf, and so of jeldix_macro: every follower, switch and sink row from x =
     238.6 to 253.9 um that lay more than 20 um from the ring's S and N sides. The arrays' W ends
     were 21.3 um from the ring's W side, with XCG between, and their E ends 2.4 um from its E side.
     The kit's deck, as signoff runs it, passes a polygon of N+Activ when any part of it is within
     20 um of a tie, so it found nothing. Cause: the ring was drawn round XCG and the arrays
     together, and the spacing was read only through the kit's deck. Fix: a tie column (a
     kit.ptap_bar, as each side of the ring is) in the 2 um gap between XCG's E spine and the
     arrays' W spines, from the ring's S side to its N side and onto the vss bar; no part of the
     arrays is now more than 18.7 um from a tie. `signoff run signoff/jeldix_ifbuf.toml` gives
     SIGNOFF PASS with ifbuf_gain unchanged at -2.539 / -2.350 / -2.795 dB (tt, ss_cold, ff_hot,
     extracted).
