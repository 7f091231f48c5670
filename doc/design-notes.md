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

The reasoning that the sources carried beside their values, kept here when their comments were
cut to labels. Figures keep the runs that made them.

82. **The cell (ip/cell.sp).** M1 (lower, RF on its gate) runs in triode as the drain mixer; M2
    (upper, LO on its gate) pumps M1's drain-source voltage at the LO rate and passes the IF
    current up to the drain line (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using
    Inductive Feedback", Sensors 2022, section 2.1: the cascode drain mixer and its bias). The
    feedback inductors Lp1 (LO tap to g2) and Lp2 (d1 to s2) of section 2.3 sit outside, in
    jeldix_lines. Ports: g1 = M1 gate (RF line tap), d1 = M1 drain (joint, M1 side of Lp2), s2 =
    M2 source (joint, M2 side of Lp2), g2 = M2 gate (behind Lp1), d2 = M2 drain (drain-line tap),
    vss = source and body. Unit finger: 2 um x 0.13 um for both devices; the replica bias copies
    this finger 1:N.
83. **The cell's bias point.** py/biasmap.py maps dgm/dVds of M1's finger at tt
    (doc/biasmap.png); at the budgeted 1.5 mA a cell its ridge is Vgs1 = 0.72 V, Vds1 = 0.13 V,
    which jeldix_bias reproduces (vgg1 0.72 V, vgg2 0.81 V, joint 0.135 V at tt, schematic).
    Transient sweeps with ideal gate biases along the 1.5 mA contour (core alone, tt) found the
    conversion gain still rising as the joint goes deeper into triode (Vds1 0.19 V: -1.1 dB,
    0.13 V: -0.7 dB, 0.065 V: +0.3 dB against 0.090 V) while the current with the LO on climbs
    from 3.7 to 5.4 mA: the map's point gives up about 0.7 dB for current and margin.
84. **M1 and M2 at 20 x 2 um.** Conversion gain in triode scales with M1's width; 40 um keeps the
    LO that leaks back through its triode Cgd (about 0.55 fF/um) low: the three cells give
    34.4 dB of LO-to-RF isolation at tt, 30.6 dB at ss_cold (benches/sp.sp, whole mixer,
    schematic). rfmode=1 keeps the gate resistance and substrate network; as=0 lets the model
    compute junction areas from w and ng. M2 has the same 20 x 2 um as M1, so both share one
    finger and one joint current; its gate capacitance (about 60 fF) with Lp1 makes the
    series-resonant boost of the LO swing at g2 (2 to 5 dB over the matched LO level across the
    band).
85. **The core (ip/core.sp).** jeldix_core holds the three cascode cells, the DC blocks, the
    gate-line taps and terminations, the bias feeds, the IF network and the enable pull-downs.
    Every inductor is in jeldix_lines; the core holds only kit devices (sg13_lv_nmos/pmos,
    cap_cmim, rppd), and its wire loads come from the extracted layout (layout/core.py). The
    technique is Kim, Sensors 2022: section 2.1 (cascode drain-mixer bias), 2.3 (feedback
    inductors, in jeldix_lines), 2.4 (three cells on artificial gate lines, IF summed on a drain
    line, terminated gate lines, gate bias fed through the terminations). Capacitors are cap_cmim
    at 1.5 fF/um2 (plus 0.04 fF/um of edge); rppd is 260 ohm/sq plus about 35 ohm um / w at its
    two heads, all with b=0 (one straight bar).
86. **Gate-line taps.** RF taps: cap_cmim 12 um square (0.22 pF). With M1's gate (about 60 fF,
    more through the joint's Miller charge), the wire and the fill, the core's side of a tap
    holds about 0.35 pF; behind the pin's 0.15 nH lead it looks larger toward the band top
    (C / (1 - w^2 L C)), and the spirals' own ends add about 40 fF, so the line stays near
    50 ohm: 41-54 ohm at the RF pin from 6.0 to 8.5 GHz at tt, ss_cold and ff_hot. At 14 um
    (0.30 pF, chosen before the leads) the pin read 30 ohm at 8.5 GHz at ss_cold. LO taps:
    cap_cmim 11 um square (0.18 pF). M2's gate behind Lp1 and the leads looks larger than its
    60 fF near the band top, as do the taps behind their leads; this size keeps the LO pin at
    42-60 ohm over 5.35-7.85 GHz with the same 1.2 nH sections (15 um gave 24 ohm at 7.85 GHz,
    ss_cold, once the leads were in).
87. **Terminations and bias feeds.** Rt: 50 ohm termination (rppd 4 x 0.5 um); Ct: 5.0 pF
    (57.7 um square) to vss, 5 ohm at 6 GHz, so the line sees 50 ohm in band and the gate sits
    at vgg1 with no DC current. Bias feed: 5.2 kohm (rppd 0.5 x 10 um) from vgg1 into the
    termination's junction; far above |Z| there, and 5.2 kohm x (Ct + line) = 34 ns keeps the
    wake-up short. The LO line's termination and feed are the same; it also absorbs the LO that
    passed the three cells. Crf and Clo: 4.0 pF (51.6 um square), 6.6 ohm at 6 GHz in series
    with the 50 ohm line.
88. **The IF node.** ifn holds 3 x M2 drain (about 45 fF each), the drain-line wires, the
    far-end termination (0.2 pF), C_IF, Cc's bottom plate with the fill under it, the choke's
    and the drain-line spirals' own ends and their leads; Cc (20 pF) puts the buffer's 0.95 pF
    input almost whole on ifn. With Lch = 35 nH (jeldix_lines) the extracted core peaks at
    614 MHz and reads 201 ohm at 650 MHz, -3 dB from 442 to 842 MHz at tt (192-207 ohm over
    tt, ss_cold and ff_hot: `signoff sim signoff/jeldix.toml ifnode`). The 400-900 MHz edges
    and Z_IF >= 200 ohm cannot both be met with these parts: the 200 ohm that the gain budget
    asks for is kept, and the datasheet states the edges.
89. **C_IF.** 0.18 pF (11.0 um square), the rest of the node's capacitance; it also shunts the
    LO and RF that reach ifn. The schematic's 0.26 pF (13.17 um) peaked at 616 MHz with
    estimated wire loads; drawn, Cc's bottom plate adds about 117 fF to ifn (the extraction),
    which pulled the peak to 594 MHz and Z_IF to 196 ohm at tt, so C_IF came down by that much.
    The fill under Cc later added 145 fF and the spirals and leads about 0.23 pF more; the choke
    came down instead.
90. **R_IF.** 630 ohm to vdd (rppd 2 x 4.6 um) damps the resonance: with the choke's own loss
    (Q about 4 at 650 MHz), the cells' output conductance and the drain-line end termination it
    sets Z_IF near 200 ohm. It was 500 ohm (2 x 3.58 um) with the 45 nH choke; with 35 nH the
    choke's own loss is lower in ohms, and 500 ohm left ff_hot at 177 ohm. It also carries a
    share of the cells' DC, so the choke drops under 0.25 V at 6 mA.
91. **Cc and R_bg.** Cc: 20 pF from ifn to the buffer gate: against the follower's 0.95 pF
    input it passes 95 % of ifn's IF voltage (2 pF passed 68 %, -3.4 dB). Bottom plate on ifn,
    where the tank absorbs its plate capacitance; top plate on ifb. Built as four equal 5.0 pF
    units (57.7 um square, as Ct), in the netlist and in the layout alike: the kit's DRC limits
    one MIM device to 5625 um2 (MIM.g), and one 115.47 um square (13,333 um2) breaks it; four
    instances so that LVS matches unit for unit. R_bg: 3.6 kohm (rppd 1 x 13.66 um) from vbg to
    the buffer gate: R_bg x (Cc + Cin) = 76 ns keeps the wake-up inside the plan's 80 ns a
    network; 3.6 kohm is 18 times |Z_IF|, so it loads ifn by under 0.5 dB.
92. **Drain-line end and enable.** The far end: 100 ohm (rppd 2 x 0.5 um) with 0.2 pF (11.5 um
    square), a small R-C termination for the RF and LO that the cells put on the line, 0.07 mS
    of loss at the IF. The inverter of en (pmos 1 um, nmos 0.5 um, L 0.13 um) drives the three
    pull-down gates only. Pull-downs: 1 um x 0.13 um nMOS; on, each holds its node within 2 mV
    of vss against 1.3 uA of leakage from the bias block (ff_hot); off, each leaks about 3 nA at
    ff_hot with 0.8 V across it (a 0.26 um long one leaks 13 nA there: the short device's halo
    raises its threshold).
93. **ind_q10, the project's inductor model (ip/lines.sp).** The kit has no inductor model, so
    each spiral is the metal's DC resistance in series with L, and a shunt loss Rp across L that
    makes Q = 10.0 at 7 GHz. R_dc = 1.0 ohm per nH is the kit's own estimate for its two-turn
    spiral PCell (221.5 pH, 1.386 ohm at 2 um wide) scaled to 8 um top-metal lines. It gives Q
    near 4 at 650 MHz and 10 at 7 GHz, falling above, as a spiral does. Rp solves Q(w0) = 10
    exactly for R_dc + (jX || Rp), X = w0 L:
    Rp = (10 X^2 + sqrt(100 X^4 + 40 R_dc X^2 (X - 10 R_dc))) / (2 (X - 10 R_dc)),
    which tends to the first-order form Rp = X^2 / (X/10 - R_dc) (about 569 ohm per nH) when
    Rp >> X.
94. **The spirals' end capacitance.** Each end also carries the spiral's capacitance to the
    substrate, C_end to vss, as in the physical pi model of a planar spiral (Yue and Wong,
    "Physical Modeling of Spiral Inductors on Silicon", IEEE Transactions on Electron Devices
    2000, the section on the physical model: C_ox = l w eps_ox / t_ox, half at each port). The
    substrate's own R and C behind C_ox are left out, which keeps the whole of C_ox on the node.
    The geometry is an octagonal spiral as the kit's inductor PCells draw it, in TopMetal2 lines
    w wide (8 um unless set) at the PCells' 2.1 um space (pitch p = w + 2.1 um), filled to
    rho = (d_out - d_in)/(d_out + d_in) = 0.5 with d_out - d_in = 2 n p. Its turns follow from
    the modified Wheeler formula (Mohan et al., "Simple Accurate Expressions for Planar Spiral
    Inductances", IEEE Journal of Solid-State Circuits 1999, the section on the modified Wheeler
    formula, octagon: K1 = 2.25, K2 = 3.55): L = K1 mu0 n^2 d_avg / (1 + K2 rho) with
    d_avg = n p / rho, so n = (L rho (1 + K2 rho) / (K1 mu0 p))^(1/3), and the trace is n
    octagons of 8 tan(22.5 deg) d_avg. At 1 nH: n = 3.65, d_out = 111 um, 891 um of trace
    (1.23 ohm at TopMetal2's 11 mohm/sq, near the R_dc above). C_ox: the kit's stack
    (libs.tech/parasitics/itf/sg13g2_typ.itf) puts TopMetal2 on 11.6 um of dielectrics,
    sum(t/eps_r) = 2.784 um, so 3.18 aF/um2 (Magic's extraction rules give 3.233); plus the
    fringe of the spiral's outer and inner edges at Magic's TopMetal2-to-substrate 31.175 aF/um
    (ihp-sg13g2-extract.tech), the edges between turns being shielded by their neighbours.
    C_end: 13.2 fF at 0.5 nH, 18.9 fF at 1 nH, 20.9 fF at 1.2 nH, 34.6 fF at 3 nH, 171 fF at
    45 nH (36 fF at 35 nH in 2 um lines, as the choke is drawn). The kit's cparasitic carries
    it, so the cap corners scale it. The underpass's few fF across the spiral (about 10 fF for
    the choke) are left out.
95. **The gate lines.** Every element of jeldix_lines is an ind_q10; the capacitance of each
    section is the spirals' ends, the devices' own and the tap cap_cmim in jeldix_core. The
    lines follow Kim, Sensors 2022, section 2.4 (RF and LO fed to the three cells along
    artificial lines): 50 ohm constant-k T sections, Lg = Z0^2 C_tap = 2500 x 0.48 pF = 1.2 nH
    (C_tap: all a tap holds, cap, gate, wires, fill, spiral ends, lead; estimated 0.45 pF at
    7 GHz as drawn), 60 degrees a section at 7 GHz, cut-off 1/(pi sqrt(Lg C_tap)) = 13 GHz.
    Half sections at both ends keep the mid-series image impedance near 50 ohm in band. RF and
    LO travel together, so the IF of the three cells adds in phase, while the LO each cell leaks
    back through M1's Cgd returns to the RF port with phases spread by twice the section angle
    and partly cancels. Ohmic loss: about 0.45 dB a full section at 7 GHz (theta / 2Q); at tt
    the three RF taps sit between -0.3 dB and +1.4 dB of the matched 10 mV level from 6.0 to
    8.5 GHz (the half sections raise the first tap), inside the -1.5 dB budget.
96. **Lp1 and Lp2.** Feedback (Kim, Sensors 2022, section 2.3): Lp1 in series with M2's gate
    and Lp2 between M1's drain and M2's source each add a negative real part to the cell's
    transfer denominator, which raises the cell's gain; past their optimum the gain falls again.
    Kim's 120 pH and 30 pH serve 60 GHz. Lp1 was 3 nH from sweeps of Lp1 (0-6 nH) on the cell's
    gain (benches/feedback.sp) and the core's conversion gain, with its series resonance with
    M2's gate near 12 GHz; Lp1 also raises the LO swing at g2. The spiral's own capacitance and
    the budgeted lead at g2 bring that resonance down to about 9 GHz, where the LO at 7.85 GHz
    swung M2's gate from -0.47 to 2.1 V and cg at 8.5 GHz stopped with a time step too small at
    ss_cold. Lp1 = 2 nH puts it back near 11 GHz (cg at 8.5 GHz with Lp2 = 0.5 nH: 5.99 dB at
    tt, 3.17 dB at ss_hot, make lp2). Lp2 = 0.5 nH is the value of make lp2 (Lp2 0.5-2 nH on the
    extracted core with the budgeted leads, tt and ss_hot over the band): the band's weakest
    point, ss_hot at 8.5 GHz, reads 3.17 dB at 0.5 nH, 2.04 dB at 1 nH and -0.14 dB at 2 nH,
    still rising at 0.5 nH. With the two 0.15 nH joint leads the joint holds 0.8 nH in all. Lp2
    carries the cell's DC; R_dc = 1 ohm/nH costs under 1 mV.
97. **Drain line and choke.** Drain line: Ld = 1 nH sections. At the IF each is 4 ohm, so the
    three IF currents meet at dl_1 (= ifn); at RF and LO the sections with the drains'
    capacitance spread the phases with which the three cells' LO and RF reach dl_1. Ld from 0.5
    to 3 nH moved the conversion gain by under 0.5 dB and the LO on ifn between 20 and 85 mV;
    1 nH gave the highest gain. Drain choke, 35 nH: feeds the cells' DC from vdd and resonates
    ifn's capacitance near 650 MHz; R_dc = 35 ohm, in parallel with R_IF's 630 ohm, drops under
    0.25 V at the 6 mA budget. It was 45 nH until the spirals' own capacitance, the budgeted
    leads and the fill under Cc put about 0.37 pF more on the drain line (ifn then peaked at
    578 MHz at tt and read 174 ohm at 650 MHz at ff_hot with 40 nH); 35 nH brings the peak back
    to 614 MHz at tt, with R_IF raised to 630 ohm. Drawn in 2 um lines: 16 turns, 198 um across,
    whose 7.1 mm of trace is about the 35 ohm of R_dc (in 8 um lines it would be about 360 um
    across with some 150 fF at each end, all of it on ifn).
98. **The leads (ip/leads.sp).** Every lead is a TopMetal2 run 8 um wide over the substrate,
    lumped as a pi: half its capacitance to vss at each end, its inductance and its metal's
    resistance in series. Per mm of run: L 1.0 nH, the partial self-inductance of a straight
    8 x 3 um bar (Grover, "Inductance Calculations", the straight conductor of rectangular
    section): 0.69 nH for 0.1 mm, 0.82 nH/mm at 0.2 mm, 1.0 nH/mm at 0.5 mm, rounded up. C
    100 fF, from Magic's TopMetal2-to-substrate rules (ihp-sg13g2-extract.tech): 3.233 aF/um2 of
    area and 31.175 aF/um of each edge, 88 fF/mm, rounded up. R 1.4 ohm, TopMetal2 at
    11 mohm/sq, 8 um wide. vss has no lead: the rows take the macro's vss as one ideal node.
99. **The lead budget.** 0.15 nH and 15 fF on every pin (150 um of run), 0.10 nH and 10 fF on
    the bias block's three pins (80 um). That is what the rows tolerate: with 0.20 nH and 20 fF
    on every pin the LO path of each cell (Lp1 and the lead to M2's gate, with the spiral's own
    capacitance there) resonates near the top of the LO band, M2's gate swings past 2 V and cg
    at 8.5 GHz stops with a time step too small (tt); with the estimated runs below cg at
    8.5 GHz reads -7.3 dB at tt.
100. **Floorplan estimate of the lead runs**, for the pins as they are drawn (made on the
    443 x 128 um core with Lp1 = 3 nH and a 45 nH choke, before the ground pins widened the core
    to 461 um; spirals as ind_q10 sizes them, 88-118 um across for 0.5-1.2 nH and 160 um for
    3 nH, the choke 207 um; 20 um between spirals and from the core; a spiral's two terminals
    side by side on its face toward the core; a pin's run reaches the farthest spiral terminal on
    its net). South: the RF line in one row, rfa 157, g1_k 84-163, rft 120 um; rf 174 um to the
    macro edge past that row. North: Lp1 x3 nearest (g2_k 170 um), then the drain line with the
    choke at its west end (dl_1 449, dl_2 312, dl_3 281, dle 250 um), the LO line (lo_k 473,
    loa 443, lot 454 um), Lp2 x3 (d1_k, s2_k 560 um); every other order tried leaves one group as
    long. West: the bias block against the core (vgg1, vgg2, vbg 80 um), the buffer beside it
    (ifb 120 um), the macro's lo, en and vdd pins on the macro's west edge (lo 336, en and vdd
    110 um). Only the south and west runs, ifb and g2_k come within the budget; the north side
    holds 20 of the core's pins and 13 spirals, and no placement of them brings every run under
    150 um. Each lead's estimated run is beside it in ip/leads.sp.
101. **The top level (ip/jeldix.sp).** jeldix is not a listed cell. RF 6.0-8.5 GHz in, low-side
    LO 5.35-7.85 GHz at 4 dBm in, 650 MHz IF out into 50 ohm. Blocks: jeldix_core (cells, DC
    blocks, line taps and terminations, bias feeds, IF network, enable pull-downs; the part that
    is drawn), jeldix_leads (the budgeted lead on each core pin), jeldix_lines (every inductor,
    outside the drawn core), jeldix_bias (reference, replica bias, enable decode), jeldix_ifbuf
    (IF source follower). Benches .include this file; signoff supplies the listed cells and the
    kit's models. Net names, the same in jeldix_core and jeldix_lines: rfa, loa are the
    gate-line inputs behind the DC blocks Crf and Clo; g1_k, lo_k the RF and LO gate-line taps of
    cell k (k = 1..3); rft, lot the gate-line ends at the Rt + Ct terminations; g2_k cell k's M2
    gate, Lp1 away from lo_k; d1_k, s2_k cell k's joint (M1 drain and M2 source, Lp2 between
    them); dl_k the drain-line tap of cell k (M2 drain), dl_1 being the IF node ifn; dle the
    drain-line far end at its R-C termination; ifb the IF buffer gate behind the coupling
    capacitor Cc; vgg1, vgg2, vbg, vbuf the bias outputs of jeldix_bias. Every core pin but vss
    reaches what it connects to through its lead (jeldix_leads, ip/leads.sp): the nets above are
    the core's side; NAME_far is the far end, at the spiral, the bias block or the buffer;
    rf_core, lo_core, en_core and vdd_core are the core's side of the leads to the macro's pins
    rf, lo, en and vdd.
102. **benches/bench_iref.inc.** bench_iref: the bench's 50 uA reference for the iref pin. A
     PMOS mirror on its own supply, so the pin meets a source with real compliance (the IP sinks
     the current), not an ideal source. Wide, long devices keep its saturation voltage near 0.15
     V: at 1.08 V it serves pins up to about 0.85 V. Benches print the pin's voltage against the
     compliance they measure on a copy.
103. **benches/cg.sp.** The run itself (sources, load, record, reference compliance) is
     benches/cg_body.inc, which the model's benches share: RF -30 dBm and LO 4 dBm from 50 ohm,
     LO on the low side, IF into 50 ohm, 10 ns settle and a 20 ns coherent record written to
     cg_wave.txt and cg_meta.txt; ifpower.py prints cg_db and p_supply_mw. This deck adds the
     diagnostic vds2_min_v (least drain-source voltage of any M2 over the record). The run exits
     non-zero when the reference pin runs out of the bench mirror's compliance.
104. **benches/cg_body.inc.** cg_body: the conversion-gain run, shared by benches/cg.sp (the
     IP), the model's block bench benches/model/gc.sp (the IP with its IF node shorted at the
     IF) and benches/model/cg_model.sp (the Verilog-A model in the IP's place). The including
     deck defines the subcircuit jeldix. RF -30 dBm and LO 4 dBm, each from a 50 ohm source and
     ramped on over 1 ns; LO on the low side (f_LO = frf - 650 MHz); IF into a 50 ohm load; en
     high through 1 kohm; iref from the bench's PMOS mirror. 10 ns settle, then a 20 ns record:
     frf, f_LO and the IF all sit on 50 MHz bins, so the FFT in py/ifpower.py is coherent. It
     writes cg_wave.txt (IF voltage, pin voltages and delivered pin currents, linearized at 2.5
     ps) and cg_meta.txt, prints the reference pin's voltage (iref_pin_v) against the mirror's
     compliance (iref_compliance_v) and iref_ua, and exits non-zero when the pin runs out of the
     mirror's compliance. A deck may set frf or prf_dbm again after this file (the last .param
     wins). reltol 1e-3 with steps up to 2.5 ps (trapezoidal: no numerical damping to hide an
     oscillation from the off-grid guard). On the extracted core, steps up to 5 ps stopped at
     ss_cold, 8.5 GHz with 'timestep too small' at 4.8 ns; 2.5 ps runs through, and reads 7.22
     dB there against 7.26 dB with gear and 7.24 dB at reltol 5e-4. The record is linearized at
     2.5 ps for the FFT.
105. **benches/dr2.sp.** The design review's DR-2 case: LO leaks to the RF port through each
     M1's triode Cgd, and the gate lines are real artificial lines so that the three cells'
     leaks return with spread phases and partly cancel. Four copies of the whole mixer run side
     by side, identical but for the gate lines (jeldix_lines' lg and ll) and the line-tap
     capacitors (jeldix_core's wtg and wtl): copy 1 real: lg = ll = 1.2 nH, taps 12 / 11 um
     square (the design) copy 2 lumped: lg = ll = 60 pH (1.2 nH / 20: a few degrees a section),
     taps kept copy 3 lumped_notap: lg = ll = 60 pH, taps at the kit's least MIM (1.14 um
     square, MIM.a: about 2 fF against 0.22 / 0.18 pF), i.e. the three gates side by side copy 4
     real_notap: lg = ll = 1.2 nH, least taps (a 120 ohm line, not the design's 50 ohm) The
     bench is sp's (benches/sp.sp): 50 ohm ports, the LO port at DC bias with no LO signal, en
     high through 1 kohm, iref from the bench mirror, IF into 50 ohm. Two .ac runs, 5.35-8.5
     GHz: RF sources on (S11), then LO sources on with the RF ports terminated (S(rf, lo)).
     Prints, for each copy NAME: iso_NAME_db (worst 5.35-7.85 GHz), iso7_NAME_db (at 7 GHz),
     rl_NAME_db (worst 6.0-8.5 GHz); and the cancellation by the lines' phase spread, real
     against lumped with the same taps: cancel_edge_db (worst over the band) and cancel_7g_db
     (at 7 GHz). signoff sim signoff/jeldix.toml dr2 --corner tt --schematic (make dr2) It runs
     on the schematic core: the deck sets the tap sizes through jeldix_core's parameters, which
     an extracted core does not have. The leads of the top level (ip/leads.sp) are left out: a
     0.15 nH lead on a tap outweighs a lumped copy's 60 pH section, so the comparison would no
     longer be between lines and lumped sections.
106. **benches/feedback.sp.** The technique's justification (Kim, "A Wideband and Low-Power
     Distributed Cascode Mixer Using Inductive Feedback", Sensors 2022, section 2.3). Lp1 in
     series with M2's gate and Lp2 between M1's drain and M2's source each put a negative real
     term into the denominator of the cell's transfer impedance, so the gain rises; too much
     inductance makes that term grow again and the gain falls, so each has an optimum. Result
     (signoff sim signoff/jeldix.toml feedback --corner tt; schematic cell, 1.2 V, 25 C, with
     Lp1 = 2 nH and Lp2 = 0.5 nH): with both inductors the cell gains 0.41, 0.59 and 0.90 dB
     more than with neither at 6.0, 7.0 and 8.5 GHz (-2.75 dB against -3.35 dB at 7.0 GHz), the
     lift growing with frequency as section 2.3 predicts. At DC bias most of it is Lp1's (Lp1
     alone: -2.87 dB at 7.0 GHz); Lp2 alone adds under 0.1 dB, because at DC bias M1's triode
     conductance holds the joint and leaves Lp2's negative term little to act on. With Lp1 = 3
     nH and Lp2 = 1 nH, the values before the leads were budgeted, the lift was 0.58, 0.82 and
     1.19 dB. Under the LO, make lp2 sweeps Lp2 on the whole extracted core with its leads. Four
     identical cells, each its own instance, at the core's DC bias at tt (vgg1 = 0.72 V, vgg2 =
     0.81 V, what jeldix_bias gives): a: Lp1 and Lp2 b: Lp1 only c: Lp2 only d: neither
     ("without" joins the two nodes directly) RF gate driven from a 50 ohm port (ac 1, so the
     available wave is 0.5 V); LO gate AC-grounded through its own 50 ohm LO port at vgg2; M2's
     drain into a 50 ohm load returned to vdd (the load also feeds the cell's DC, 1.5 mA, so the
     drain sits near vdd - 76 mV). Gain = 20 log10 |2 V(d2) / V(source)|, the transducer gain
     S21 of the cell between 50 ohm ports. Lp1 = 2 nH and Lp2 = 0.5 nH are the values in
     jeldix_lines; every inductor is an ind_q10 (without the leads of the top level). Prints
     fb_db_<case>_<f> at 6.0, 7.0 and 8.5 GHz and fb_lift_db_<f> (case a minus case d); writes
     the 1-14 GHz sweep of all four to feedback_ac.txt in the working directory
     (py/plot_feedback.py draws it).
107. **benches/fingers.sp.** M1 of jeldix_cell (sg13_lv_nmos, 20 x 2 um x 0.13 um, rfmode=1) at
     its rest point from the bias map (Vgs 0.72 V, Vds 0.13 V), drawn two ways: as the kit's
     20-finger device (w=40u ng=20, as the merged extraction gives it), and as 20 single fingers
     of 2 um (w=2u ng=1 m=20, as signoff's finger-by-finger extraction gives it; m multiplies
     one finger's charges and currents, the same at nominal as 20 instances). Junction areas are
     left to the kit (as=0). A 1 V AC source at each gate gives its admittance Y = i / v; as a
     series R-C (benches/fingers_body.inc, with its known-answer case
     tests/cases/fingers_rc.sp): cgg_ff = 1 / (w Im(1/Y)) and rg_ohm = Re(1/Y) Prints
     cgg_ff_merged, rg_ohm_merged, cgg_ff_fingers, rg_ohm_fingers and their ratios (cgg_ratio =
     fingers / merged, rg_ratio = merged / fingers).
108. **benches/fingers_body.inc.** fingers_body: the gate admittance's reading of
     benches/fingers.sp, shared with its known-answer case (tests/cases/fingers_rc.sp). Each
     gate is driven by a source Vg<name> of 1 V AC, with name merged and fingers; as a series
     R-C, cgg_ff = 1 / (w Im(1/Y)) and rg_ohm = Re(1/Y).
109. **benches/ground.sp.** The run and its figures are benches/sp_body.inc. The macro's vss is
     its own node, pin_vss, tied to the ideal ground (node 0, where the ports, the supply and
     the bench mirror return) by n_leads identical leads of lead_ph and lead_ohm in series, one
     per vss pin of the drawn core. The extraction is capacitance only, so the core's vss is one
     ideal node and the leads are exactly parallel. They are written as the one lead that they
     make, lead_ph / n_leads in series with lead_ohm / n_leads. The ground mesh's own impedance
     and the mutual inductance between leads are not simulated. Set the leads with --at
     lead_ph=100 --at lead_ohm=2 --at n_leads=1 (the defaults below). The deck prints them back,
     and vss_rise_mv, the DC rise of pin_vss from the macro's current.
110. **benches/ifbuf.sp.** The IF node is a 200 ohm source (Z_IF at 650 MHz) reaching the
     follower gate through the core's coupling network: Cc = 20 pF (cap_cmim, bottom plate on
     the IF node) and the gate feed R_bg = 3.6 kohm (rppd) from vbg, which the bias block drives
     to vdd when enabled. vbuf comes from the bias contract: a diode-connected sg13_lv_nmos
     w=10u l=0.5u ng=5 carrying exactly 50 uA. The supply reaches the buffer through a zero-volt
     ammeter pointing into its vdd pin. Prints: ifbuf_gain_db v(ifout)/v(ifb) at 650 MHz
     ifbuf_gain_ifn_db v(ifout)/v(ifn) at 650 MHz, through Cc and R_bg ifbuf_ma current
     delivered into the buffer's vdd pin ifbuf_gm_ms follower gm, from two 20 MHz .ac runs (see
     below) The operating point must look like a working buffer (3-12 mA, source node off both
     rails, gate at vdd through R_bg) or the deck prints no figure. Follower gm from its drain
     current: i_d = a v_g + b v_s with a = gm - jw Cgd and b = -(gm + gmb + gds) - jw Cds (the
     drain sits on the AC-grounded supply). Two 20 MHz .ac runs, one driving the input and one
     driving the output through the load, give a and b; gm = Re(a).
111. **benches/ifnode.sp.** The whole mixer at its operating point (en high, iref from the bench
     mirror, RF and LO ports terminated in 50 ohm at DC, IF into 50 ohm): a 1 A AC current into
     ifn reads Z_IF as volts. Prints zif_650m_ohm (|Z_IF| at 650 MHz), zif_peak_ohm and
     zif_peak_mhz, and the -3 dB edges (|Z_IF| down to peak / sqrt 2) f_lo3db_mhz and
     f_hi3db_mhz (swept 0.1-2.0 GHz; an edge outside the sweep fails its measure), and the
     loaded Q of the node, peak frequency / bandwidth. the blocks that stay schematic, as plain
     subcircuits (the core configuration lists only the drawn core; where a configuration lists
     them as cells, the tool supplies its own copies)
112. **benches/lp2.sp.** lp2.sp: cg's run with jeldix_lines' Lp2 set from lp2_swept make lp2
     runs it with --at lp2_swept=... --at frf=...; the post is cg's (py/ifpower.py). alterparam
     changes jeldix_lines' default lp2 and reset rebuilds the circuit before cg's own control
     block runs, so the mixer is ip/jeldix.sp's with only Lp2 changed. The deck prints lp2_nh,
     which py/lp2sweep.py holds against the value that the run was asked for.
113. **benches/model/ac.sp.** The whole mixer biased as in operation (en high through 1 kohm,
     iref from the bench mirror), RF and LO ports behind 50 ohm at DC (no LO signal), IF into 50
     ohm. One .op, then four .ac sweeps, each written to a file for py/modelbench.py (complex
     vectors as real, imaginary): ac_rf.txt RF source 1 V AC behind 50 ohm: v(pin_rf), 5.35-8.5
     GHz (S11 = 2 v - 1) ac_lo.txt LO source 1 V AC behind 50 ohm: v(pin_lo), v(pin_rf) (S22,
     S(rf, lo) = 2 v(rf)) ac_if.txt 1 A AC into the IF node ifn: v(ifn) = Z_IF, v(pin_ifout),
     0.1-8.5 GHz ac_out.txt 1 A AC into ifout with ifn undriven: v(pin_ifout) = Z_out || 50 ohm
     and prints the supply current awake with no LO (i_on_ma), the reference pin's voltage and
     current (iref_pin_v, iref_ua).
114. **benches/model/cg_model.sp.** jeldix_model.sp, written in the run folder by
     py/modelbench.py, defines the subcircuit jeldix as the model (model/jeldix.va through
     build/model/jeldix.osdi) with the parameters fitted at this corner; benches/cg_body.inc is
     the very run of benches/cg.sp (RF -30 dBm unless prf_dbm is set again, LO 4 dBm, 50 ohm IF
     load, 20 ns coherent record read by py/ifpower.py).
115. **benches/model/gc.sp.** The whole mixer with cg's sources and record (benches/cg_body.inc:
     RF from 50 ohm at prf_dbm, LO 4 dBm from 50 ohm, f_LO = frf - 650 MHz, 10 ns settle, 20 ns
     coherent record), with the IF node ifn (the core's dl_1) shorted at the IF alone by a
     series L-C tuned to 650 MHz through a zero-volt ammeter: the DC operating point is
     unchanged, and the LO and RF that the cells put on ifn keep their swing there (20 nH is 800
     ohm at 6.35 GHz against the node's 21 ohm; a plain 1 nF short took that swing away from the
     cells' drains, see doc/design-notes.md). The current into the short is the cells' IF
     current (py/modelbench.py adds what the node draws of the small IF voltage left on it). The
     same record gives the LO current that leaks into ifn, the RF and LO voltages at the pins
     and at the cells' gates (g1_k, g2_k), the supply current with the LO on, and the IF node's
     admittance under the LO (two small tones beside the IF). It writes gc_wave.txt (linearized
     at 2.5 ps, as cg's record) for py/modelbench.py. the pumped node: two 1 mV tones at 600 and
     700 MHz (bins 12 and 14, either side of the IF) in series with the short set ifn's voltage
     there; the current they draw, against the node's admittance at rest (benches/model/ac.sp),
     gives the cells' output admittance under the LO.
116. **benches/model/ifbuf_swing.sp.** The set-up of benches/ifbuf.sp: jeldix_ifbuf alone, its
     gate fed from the IF node through Cc = 20 pF (cap_cmim) with R_bg = 3.6 kohm (rppd) from
     vdd, vbuf from the bias contract's diode (sg13_lv_nmos w=10u l=0.5u ng=5) carrying 50 uA,
     en high through 1 kohm, 50 ohm load. A 650 MHz tone of peak vin at the IF node, ramped on
     over 1 ns as cg's sources are; 10 ns settle and a 20 ns record on 50 MHz bins, as cg's. One
     run for each vin in the list; each writes ifbuf_N.txt (v(ifn), v(ifout), linearized at 5
     ps) for py/modelbench.py, which reads the fundamental's compression against the first
     (smallest) run from the points that fall by 0.05 dB or more. No run at 0.1 V: there the
     gain fell 0.012-0.020 dB at the five corners, so it fed no figure (one run fewer for CI
     time).
117. **benches/model/wake_model.sp.** The bench of benches/wake_body.inc and benches/pd_body.inc
     in one run, for the model alone (it has no gate nodes to probe): RF and LO idle behind 50
     ohm, IF into 50 ohm, iref from the bench mirror, en low for 2 us, then rising at 2 us
     through 1 kohm with 100 ps edges, to 4 us. Prints i_sleep_ua (delivered into vdd and iref,
     mean over 1.8-2.0 us) and t_wake_ns (the last time after en rises at which the delivered
     supply current lies outside 2 % of its mean over the last 200 ns). jeldix_model.sp, written
     in the run folder by py/modelbench.py, defines the subcircuit jeldix as the model with the
     parameters fitted at this corner.
118. **benches/noise.sp.** (estimate from .noise; make noise, reduced by py/noise.py; no row of
     the sign-off). ngspice has no periodic noise analysis and its devices are silent in
     transient, so the LO is frozen: at each of NPH phases over one LO period, every M2 gate is
     held at the voltage that the LO gives it at that instant, and .noise finds the output
     density at ifout at 650 MHz about that operating point. The DC block Clo keeps any DC at
     the LO pin off the cells, so the LO's value is applied where it acts: the top level of
     ip/jeldix.sp is written out here with one DC source in series between each LO-line tap
     behind Lp1 (g2l_k, jeldix_lines) and the far end of the lead to cell k's M2 gate (g2_k_far;
     the lead, jeldix_leads, reaches g2_k of jeldix_core). At 0 V the circuit is ip/jeldix.sp's;
     a series source is no AC element. 1. A transient with the LO alone (4 dBm at 6.35 GHz from
     50 ohm, the LO for RF 7.0 GHz; RF port terminated) gives each cell's gate waveform; over
     its last LO period the deck samples v(g2_k) - mean(v(g2_k)) at NPH equal steps: each cell's
     own amplitude and line delay. 2. At each phase, the three sources take those values and
     .noise v(ifout) runs at 650 MHz. For white device noise modulated by the LO, the time
     average of the frozen-phase densities is the cyclostationary average density (py/noise.py
     averages and refers it to the input). The deck writes noise_phases.txt (one line a phase:
     index, the three gate offsets in V, the output density in V^2/Hz in all, and the shares of
     the bench's RF source resistor, LO source resistor and IF load) and prints the average
     densities. The blocks come from the configuration (the core from its extracted layout);
     iref is an ideal 50 uA source and en is held at vdd directly, so the bench adds no noise
     but its three 50 ohm resistors. Default sparse solver: KLU breaks .noise. It also prints
     temp_c, the temperature at which .noise simulates the resistors (Btemp, an isolated node
     that reads ngspice's temper): py/noise.py refers the RF source resistor's share to k T R at
     that temperature for its calibration against the transients. What the frozen phases cannot
     see: the RF source and every source ahead of the cells (the gate lines' losses, their
     terminations, M1's gate resistance) reach the IF mostly by conversion from 7.0 and 5.7 GHz,
     where .noise here looks only at 650 MHz; noise folded from the LO's harmonics through the
     cells' reactive paths (the frozen operating point is quasi-static); the correlation between
     sidebands of the cyclostationary noise. py/noise.py counts the RF source from the
     transients' gains (signal, image and the direct path at 650 MHz) and quotes how far the
     frozen phases misread it as the estimate's uncertainty. Result at tt (make noise,
     build/noise/noise.txt; core from its extraction with the fingers merged): NF 13.72 dB
     single sideband +/- 2.01 dB, estimate from .noise, with cg 7.066 dB, the image's 6.807 dB
     and the direct path's 8.104 dB; the frozen phases read the RF source as 10.30 kTR at ifout
     against 16.34 kTR from the transients (-2.01 dB, the uncertainty quoted). Finger by finger
     (the extraction that signoff makes itself) the same reduction gave 11.91 dB +/- 2.21 dB:
     the merged devices' gate and substrate resistances add noise at the IF. 16 and 32 phases
     give the same on either (merged: 13.72 dB and -2.01 dB at 32; signoff sim
     signoff/jeldix.toml noise --corner tt --at nph=32). frozen phases: the gate offsets on,
     .noise at the IF (the LO source reads 0 V at the operating point, where time is 0)
119. **benches/pd_body.inc.** pd_body: the power-down measurement, shared by benches/pd.sp and
     its known-answer case tests/cases/pd_resistor.sp (a 47 kohm resistor in place of the IP:
     28.09 uA at 1.32 V). en low through 1 kohm, RF and LO idle behind 50 ohm, IF into 50 ohm,
     iref from the bench mirror. Currents delivered into vdd and into iref through zero-volt
     ammeters pointing into the pins, averaged over the last 200 ns of a 2 us transient (a
     failed operating point must not stand in for the sleep state). Each must be >= -0.1 uA, or
     the run fails: a pin that gives current back means an ammeter or a sign is wrong. Prints
     i_pd_ua = I(vdd) + I(iref). compliance of the bench mirror (printed only: asleep, the pin
     is cut and rises to the mirror's supply, as it should)
120. **benches/rest.sp.** The sources, the bench mirror and the mixer are instanced in the same
     order as in benches/cg.sp and benches/sp.sp, so sample k draws the same mismatch in each
     (check: iref_ua and iref_compliance_v of a sample agree between the benches). RF and LO
     idle behind 50 ohm, IF into 50 ohm, en high through 1 kohm, iref from the bench mirror;
     operating point only. A cell's rest current is the DC current of its Lp2 (jeldix_lines,
     ind_q10: at DC the inductor carries all of it, its shunt loss none), from M2's source down
     to M1's drain. Prints, for k = 1..3: icell_k_ma and icell_k_dev_pct (against the 1.5 mA
     that jeldix_bias sets, icell), the same for the mean of the three (icell_mean_*),
     icell_split_pct (the three cells' largest minus least current, in % of 1.5 mA: their own
     mismatch, apart from the replica's), vgg1_v and vgg2_v. Run with samples for the spread,
     e.g. signoff sim signoff/jeldix.toml rest --corner tt --samples 20 which prints each
     figure's range and sigma over the samples (sigma of *_dev_pct is in % of 1.5 mA).
121. **benches/sp.sp.** The LO port is at DC bias with no LO signal (its source sits at 0 V
     behind 50 ohm; the DC block inside keeps the LO line at vgg2). en high through 1 kohm, iref
     from the bench mirror, IF into 50 ohm. Each 50 ohm port is driven by a source of 1 V AC
     behind 50 ohm, whose incident wave at the pin is 0.5 V: S11 (rf) = 2 v(pin_rf) - 1 with the
     RF source on; rl_rf_db = -20 log|S11| S(rf, lo) = 2 v(pin_rf) with the LO source on;
     iso_lo_rf_db = -20 log|S(rf, lo)| Prints rl_rf_db (worst over 6.0-8.5 GHz), iso_lo_rf_db
     (worst over 5.35-7.85 GHz), and the reference pin's voltage against the bench mirror's
     compliance (exits non-zero beyond it). Writes sp_s11.txt and sp_iso.txt (frequency, then
     the quantity in dB: rl = -20 log|S11| and iso = -20 log|S(rf, lo)| over 5.35-8.5 GHz) for
     the datasheet's plot (py/plot_datasheet.py). The run is benches/sp_body.inc, shared with
     benches/ground.sp; here vss is the ideal ground.
122. **benches/sp_body.inc.** The including deck defines jeldix and places Xdut on the pin_*
     nodes below. Every port, the supply and the bench mirror return to the ideal ground, node
     0.
123. **benches/stab.sp.** Four copies of the whole mixer run side by side in one transient, so
     they share every time step, with identical sources: copy 0 is not kicked, copy k (k = 1, 2,
     3) gets a 20 ps, 1 mA current pulse (20 fC) into cell k's joint (M1 drain, d1_k) at t = 3
     ns: one joint a copy. The difference of a kicked copy from copy 0 is then what the kick
     caused, free of the LO, of the bias settling and of the time-step noise that separate runs
     would leave (about 0.3 mV with the LO on, which read as a ring). Two runs: at DC bias (LO
     idle) and with the LO on (4 dBm at 6.35 GHz from 50 ohm, ramped over 1 ns: at each LO crest
     M1 saturates and M2's gm peaks, where the feedback's negative resistance is largest). RF
     idle behind 50 ohm, IF into 50 ohm, en high, iref from a bench mirror per copy. Steps <= 2
     ps, trapezoidal integration (no numerical damping to hide a ring). Each run writes, for
     each copy k, the three joints' voltages linearized at 2 ps to stab_<lo>_<k>.txt (lo = 0 at
     DC bias, 1 with the LO on); py/ringdown.py takes kicked minus unkicked, band-passes it 1-40
     GHz and prints, worst over kicks and runs, ring_decay_db 20 log(peak 0.2-1.2 ns / peak 4-5
     ns after the kick) ring_late_db the same against 14-15 ns ring_trend_db 20 log(peak 4-5 ns
     / peak 14-15 ns): negative when a ring grows.
124. **benches/wake_body.inc.** wake_body: the wake-up measurement, shared by benches/wake.sp
     and the starved-bias case tests/cases/wake_starved.sp. RF and LO idle behind 50 ohm, IF
     into 50 ohm, iref from the bench mirror (its current set by iref_set), en rising at 100 ns
     through 1 kohm with 100 ps edges. Settled is the operating point with en high (a separate
     .op), never the end of the same run. The figure t_wake_ns is the last time after en rises
     at which the delivered supply current or any cell's RF gate (g1_k) or LO gate (g2_k) lies
     outside 2 % of settled. The run gives no figure (exits non-zero) when: - the bench
     reference does not deliver its current into the iref pin at the settled point (within 5 %
     of its 50 uA), or the pin is past the mirror's compliance: the bias is then starved and
     "settled" means nothing; - over the last 200 ns of 3 us a signal is not within 0.2 % of
     settled (still moving, or settled somewhere else than the operating point). Writes
     wake_wave.txt (time, the delivered supply current, the three RF gates and the three LO
     gates, at the simulator's own time points) for the datasheet's plot (py/plot_datasheet.py).
125. **The Verilog-A model (model/jeldix.va).** A behavioural model of the mixer for budgets: one
     module with the top level's pins. Continuous time only: every memory is a ddt section (an
     internal node whose implicit equation is an R-L-C branch), every switch a tanh. The
     parameters come from block benches at the same corner (py/modelbench.py fits them with
     py/modelfit.py and writes the .model card); the defaults in the file are placeholders of the
     right order and are never used for a figure. The internal nodes are the RF line (rfi, its
     current-like state, and rfc, the cells' RF voltage), the LO line (loi, loc), the IF node
     (ifn) with its capacitor (ifc) and its inductor's current (ifl), the buffer (bo, with bxi its
     output current and bxc its output capacitor) and the bias state (bst). The budget it reads
     as:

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
     conversion nearly fully; the block benches run at the nominal 4 dBm LO only, so how the gain
     follows the LO's level is not fitted, and ven_w (the enable threshold's width) is the
     model's own smoothing, not a figure of the circuit.
126. **Makefile.** make run prints conversion gain across 6.0-8.5 GHz at the typical corner as a
     table; make check runs the tests, the drawn core's GDS, bias map, feedback bench, every
     sign-off configuration, plots and the pending list. Outside CI: make crossings (the range
     crossings, doc/crossings.md), make dr2 (gate lines against lumped sections), make mismatch
     (cell rest currents, isolation and gain over 8 samples), make noise (the noise-figure
     estimate from .noise, with its calibration), make feedthrough (the RF-to-IF feedthrough at
     the IF frequency, five corners), make ground (isolation and return loss with vss behind
     ground leads, five corners), make lp2 (Lp2 swept at tt and ss_hot), make dr19 (the fill's
     effect at tt); make datasheet redraws the datasheet's plots and tables from the signoff
     run's folder (make check does it after the run). make run and make check install the Python
     packages they use. The sign-off command `signoff` must be on PATH. The drawn core:
     layout/core.py draws build/gds/drawn/ (klayout.db with the kit's PCells; the kit's Python
     caches go under build/, not the kit's tree); layout/fill.py runs the kit's filler on it
     into build/gds/jeldix_core.gds, the GDS that every check reads, and writes two copies for
     extraction and comparison (the metal fill as drawn floating metal; the core unfilled);
     layout/lef.py writes its abstract build/lef/jeldix_core.lef. The netlists that the rows
     simulate. Magic's capacitance-only extraction of the filled core with its metal fill drawn
     as floating metal (build/gds/floating/, from make layout: signoff extract on a copy of
     signoff/jeldix_core.toml that names that GDS and no `extracted` file, so it gives Magic's
     own netlist in build/extracted/); the fill's 8,500 floating nets folded into the nets'
     capacitances (py/foldfloat.py, exact for capacitors) into build/folded/, which
     signoff/jeldix_core.toml simulates; and with each RF transistor's 20 parallel single
     fingers merged into the drawn 20-finger device (py/mergefingers.py) into build/merged/,
     which signoff/jeldix.toml simulates. None is committed. The Verilog-A model:
     build/model/jeldix.osdi from model/jeldix.va (OpenVAF; never committed). signoff's bench
     `model` (py/modelbench.py) loads it. A small picture of the drawn core for the doc folder
     (layout/plot.py, the kit's layer colours), without its fill, which would hide the
     floorplan. Both configurations side by side (the core's DRC, LVS and extraction are single-
     threaded and short beside the models configuration's benches); each one's output is printed
     when it ends, from build/signoff_NAME.log, and the target fails when either fails. Every
     plot and generated table of the docs (after make signoff): the drawn core's picture and the
     datasheet's curves and row table. The datasheet's plots and its row table, redrawn from the
     sign-off run's folder build/signoff/jeldix (make signoff leaves it; this target does not
     start the run): doc/cg_band.png (py/plot_cg.py), doc/sp_band.png, doc/wake.png and
     doc/model_band.png (py/plot_datasheet.py), the table of every row at each corner in
     README.md and doc/datasheet.md (py/rowtable.py, between its markers), and the datasheet's
     table of the model's figures at each corner (py/modeltable.py, between its markers), and
     the core's pin table with each pin's lead budget (py/pintable.py, from
     build/gds/jeldix_core.gds and ip/leads.sp) The crossings that the ranges allow, each
     block's shortest bench once (outside CI): (a) fast and hot at low supply, the locked ff_hot
     corner at 1.08 V; (b) passives against transistors, the four corners of
     tests/crossings/crossings.toml. Every run is recorded, failures too: its folder under
     build/crossings/ holds the command and its exit status, and py/crossings.py writes
     doc/crossings.md from them. The target fails after writing the table if any run failed.
     DR-2: LO-to-RF isolation with the real gate lines against lumped sections, at tt (outside
     CI); on the schematic core, whose tap sizes the deck varies (an extracted core has them
     fixed) DR-21: the core's RF transistors as signoff's finger-by-finger extraction gives them
     (20 single fingers a device) against the merged extraction that the rows use, at tt
     (outside CI): cg at 6.0, 7.0 and 8.5 GHz and sp on each; build/dr21/dr21.md (py/dr21.py).
     The finger-by-finger runs use a copy of signoff/jeldix.toml without its `extracted` key.
     DR-19: the fill's effect at tt (outside CI): the rows' netlist (the filled core, make
     extracted) against the same extraction of the core unfilled (build/gds/unfilled/ from make
     layout; folded and merged the same way): cg at 6.0, 7.0 and 8.5 GHz and sp on each, their
     run times in the logs. The unfilled extraction passes through build/extracted/, so make
     extracted runs again at the end. Mismatch where matching matters, 8 fixed-seed samples at
     tt (outside CI): the cells' rest currents (the replica bias's spread), LO-to-RF isolation,
     and conversion gain at 7 GHz. Noise figure at RF 7.0 GHz, tt: an estimate from .noise at
     frozen LO phases (outside CI, about 90 s): the power gains by which the 50 ohm RF source
     reaches ifout, from transients of the cg deck (the signal; the image sideband, LO above the
     RF; the direct path, RF at the IF frequency with the same LO), the frozen-phase output
     noise (benches/noise.sp), then py/noise.py writes build/noise/noise.txt: the estimate, its
     calibration against the RF source (the gap quoted as its uncertainty), what it leaves out,
     and the commands that made it. RF-to-IF feedthrough at the IF frequency, the five corners
     (outside CI, about 2 minutes): the cg deck with the RF at 650 MHz, -30 dBm, and the LO on
     at 6.35 GHz, 4 dBm; py/feedthrough.py reads the line at 650 MHz at ifout against the
     available RF power and writes the table build/feedthrough/feedthrough.md, copied to
     doc/feedthrough.md (generated; committed). Every run is recorded, failures too: its folder
     under build/feedthrough/ holds the command and its exit status. The target fails after
     writing the table if any run failed. LO-to-RF isolation and RF return loss with the macro's
     vss behind ground leads, the five corners (outside CI, about 3 minutes): benches/ground.sp
     with one series L + R lead per vss pin of the drawn core (the count read from its GDS by
     py/gdspins.py), at each lead inductance below with 2 ohm, and benches/sp.sp on the ideal
     ground as the reference; py/ground.py writes the table build/ground/ground.md with the
     largest lead for which both rows hold at every corner. Every run is recorded, failures too:
     its folder under build/ground/ holds the command and its exit status. The target fails
     after writing the table if any run failed. ---- Lp2 sweep
     ------------------------------------------------------------------------------ Lp2 from 0.5
     to 2 nH on the extracted core with the budgeted leads, at tt and ss_hot over the band
     (outside CI, about 45 minutes at the default JOBS = 2): benches/lp2.sp, cg's run with
     jeldix_lines' Lp2 set. Every run is recorded, failures too: its folder under build/lp2/
     holds the command and its exit status. py/lp2sweep.py writes build/lp2/lp2.md, the gain at
     each point, the band's weakest point and the Lp2 that lifts it most over both corners; the
     target fails after writing the table if any run failed or left a point without a figure.
127. **.ci/run.** Tools from the system: ngspice, make and the sign-off command must be there;
     Magic and netgen (LVS, extraction), OpenVAF (the Verilog-A model, make model) and the
     klayout program (the kit's filler in make layout) too.
128. **py/biasmap.py.** Bias map of the mixer cell's M1 finger: dgm/dVds over Vgs and Vds, and
     the chosen point. A drain-pumped cell converts through M1's dgm/dVds: the LO moves M1's
     drain (the joint), the RF moves its gate, and the IF current is the product term, so the
     conversion transconductance is half of dgm/dVds times the joint's LO swing (Kim, "A
     Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback", Sensors 2022,
     section 2.1, chose the cell's bias from the same map). This script sweeps one finger of M1
     (sg13_lv_nmos, rfmode=1, the cell's unit finger) in ngspice at the typical corner, maps
     dgm/dVds over Vgs 0.3-0.9 V and Vds 0-0.6 V, and picks the ridge of the map along the
     contour of the budgeted current: of all the (Vgs, Vds) where one finger carries I_cell /
     fingers, the one where dgm/dVds, taken over the joint's LO swing, gives the largest
     conversion transconductance (see analyse()). python3 py/biasmap.py [--cell-ma 1.5]
     [--fingers 20] [--finger-um 2.0] [--swing-ratio 1.0] [--out build/biasmap] [--png
     doc/biasmap.png] prints vgs1_v, vds1_v, dgm_dvds_ms_per_v and gc_cell_ms (of the whole
     cell), i_cell_ma; writes the map (CSV) and the plot. Exits non-zero, printing no figure,
     when ngspice fails or its output is garbled.
129. **py/cgtable.py.** Prints the conversion-gain table of a cg run across the band (make run).
     Reads values.csv that `signoff sim signoff/jeldix.toml cg --corner CORNER --at frf=...`
     leaves in its spec folder (columns row, where, value, unit, netlist) and prints, for each
     RF frequency of the row cg_band, the conversion gain and the supply power, with the netlist
     they came from. Exits non-zero when the file is missing, a frequency has no gain, or a
     value does not parse. python3 py/cgtable.py build/signoff/jeldix.sim.cg/spec
     [signoff/jeldix.toml] With the configuration, a line under the table names the blocks that
     were simulated from their extracted layout (signoff's netlist column reads 'schematic'
     whenever any block of the bench has no layout, as the lines, bias and buffer never have).
130. **py/crossings.py.** Writes doc/crossings.md, the table of the crossings runs (make
     crossings). Each argument is the --out folder of one `signoff sim` run. It holds `command`
     (the command line, written by make), `status` (its exit code) and what signoff left:
     spec/values.csv (columns row, where, value, unit, netlist) and a folder spec/BENCH/WHERE
     for each run, with the deck's run.log. The rows' limits come from the configuration that
     the command names, with its includes. For each run folder and each row of its bench the
     table gives the figure and the limit it is held to; a run that left no figure is listed as
     such. The benches' diagnostics (DIAG) are read from run.log. Exits non-zero, writing
     nothing, when a folder, its command, status or values.csv is missing, or a value, a row or
     a command does not parse. python3 py/crossings.py build/crossings/a_cg build/crossings/b_cg
     ... > doc/crossings.md
131. **py/dr21.py.** The core's RF transistors finger by finger against the drawn multi-finger
     devices: a table. `make dr21` runs cg at 6.0, 7.0 and 8.5 GHz and sp at tt twice: on
     Magic's extraction as signoff simulates it without an `extracted` file (each 20-finger RF
     device as 20 single-finger instances) and on the merged extraction that signoff/jeldix.toml
     names (py/mergefingers.py). This script reads each run's spec/values.csv (signoff's own:
     row,where,value,unit,netlist) and writes a markdown table, one line a figure, with the
     difference merged - fingers. python3 py/dr21.py FINGERS_CG FINGERS_SP MERGED_CG MERGED_SP
     (each a run's spec folder) It fails (exit 1) on a missing or garbled values.csv or a figure
     missing from either run.
132. **py/feedthrough.py.** RF-to-IF feedthrough of Jeldix: an RF signal at the IF frequency
     that reaches ifout directly. Two uses: python3 py/feedthrough.py post [FOLDER] post of the
     feedthrough bench (benches/cg.sp run with the RF at the IF frequency and the LO on: --at
     frf=6.5e8 --at fif=-5.7e9, so LO = frf - fif = 6.35 GHz, 4 dBm). Reads the run's
     cg_meta.txt and cg_wave.txt (the same coherent FFT as py/ifpower.py, whose readers it uses)
     and prints ft_db = 10 log10(P_ifout(frf) / P_avail): the line at the RF's own frequency at
     ifout, as power into the IF load, against the available RF power ft_dbm = that line in dBm
     lo_ifout_dbm = the LO line at ifout (dBm), a diagnostic worst_offgrid_dbc = the largest
     tone off the mixing grid, against the ft line frf_ghz, flo_ghz = the run's RF and LO, for
     the table's check python3 py/feedthrough.py table RUN... --frf HZ --flo HZ --out FILE RUN
     is the --out folder of one `signoff sim ... feedthrough --corner C` run; make writes its
     command line into RUN/command and its exit status into RUN/status. Writes the table of the
     feedthrough gain at each run's corner to FILE (Markdown): a run that left no figure is
     listed as such. Exits 1 after writing the table when a run left no figure, ran at another
     RF or LO than --frf and --flo, or its command or status is missing or garbled. The post
     refuses, with a message and exit status 1 and no figure: a missing, empty, short or garbled
     record (ifpower's readers), a record that is not coherent, an RF bin that another product
     of the mixing grid |m flo + n frf| (|n| <= 2) also lands on (the line would not be the
     direct path alone), no line at the RF, a tone off the mixing grid above the RF line (the
     oscillation guard of py/ifpower.py), a run log that shows a failed operating point.
133. **py/ifpower.py.** IF power and supply power of one conversion-gain run (benches/cg.sp).
     The cg bench writes, in its run folder: cg_meta.txt lines 'name = value': frf, flo (Hz),
     t_start, t_stop (s) of the record, rload (ohm, the IF load), prf_dbm (available RF power)
     cg_wave.txt ngspice wrdata with one time column and named columns (wr_singlescale,
     wr_vecnames): time, v(pin_ifout), and for each DC pin p the pair v(p), i(p) (the pin
     voltage and the current delivered into the pin through a zero-volt ammeter pointing into
     it), named 'v(pin_P)' and 'i(vam_P)' and this script prints cg_db = 10 log10(P_IF /
     P_avail): IF power into rload, taken by FFT over the record, against the available RF power
     (-30 dBm from 50 ohm: 10 mV peak at a matched input gives 0 dB for 10 mV peak across a 50
     ohm load) p_supply_mw = mean over the record of the power delivered into the DC pins
     (positive) if_dbm, worst_offgrid_dbc: diagnostics; lo_ifout_dbm = the LO line at ifout
     (power into rload, dBm): the LO that the macro passes to the IF output, which a user's IF
     stage must reject. The record must be coherent: frf, flo and the IF on bins of 1/(t_stop -
     t_start), so a rectangular window leaks nothing (Comparative Study of Active and Passive
     Mixers at Sub 6 GHz for Broadcasting Applications, section 4, reads conversion gain from
     the IF line of the output spectrum in the same way). It refuses, with a message and exit
     status 1 and without printing any figure: - a low-side LO at or above the RF (or RF and LO
     swapped), a non-coherent record; - a missing, empty, short, non-monotonic, non-uniform,
     garbled or NaN waveform; - a record in which any tone off the mixing grid |m flo + n frf|
     (|n| <= 2, any m) stands above the IF: the oscillation guard, because a cell that
     oscillates under the LO can lift the IF line while its own tone sits elsewhere; - negative
     delivered supply power (an ammeter turned round); - a run log (run.log beside the data)
     that shows a failed operating point replaced by a transient one.
134. **py/mergefingers.py.** Merges the exactly parallel fingers of each extracted MOS device
     into one multi-finger instance. Magic's extraction of jeldix_core (`signoff extract
     signoff/jeldix_core.toml jeldix_core`) lists each of the cells' 20-finger RF transistors as
     20 single-finger instances. The kit's sg13 MOS model adds length to a device under three
     fingers and a gate-resistance offset per instance, so 20 single fingers carry 36 % more
     gate capacitance and a seventh of the gate resistance of the drawn 20-finger device (M1 at
     rest, 7 GHz, tt: `signoff sim signoff/jeldix.toml fingers`), and the core simulates 6 to 11
     times slower (cg and stab at tt, doc/runs.md). This script writes the extraction back
     with each group of fingers as the device that was drawn: X.. d g s b MODEL w=<sum of w>
     l=<l> ng=<number of fingers> <flags as extracted> A group is every single-finger instance
     (no ng, or ng=1, and no m other than 1) with the same model, the same gate and bulk nets,
     the same pair of source/drain nets (either way round: an extracted MOS may list them in
     either order), and the same w, l and every other parameter but the junction geometry (as,
     ad, ps, pd). The merged instance drops as/ad/ps/pd so that the kit computes them from w and
     ng (sg13_lv_nmos does so when as is 0), and takes as its source the net that holds the
     larger summed diffusion area in Magic's figures (the kit's model gives its source terminal
     the two outer diffusions of an even-finger device); on equal areas it keeps the first
     finger's order. Every other line (wiring capacitors, resistors, capacitors, single devices,
     comments) is kept as extracted, in its place; a group is written where its first finger
     stood. It refuses (exit 1, nothing written) a netlist that it cannot read in full: no
     .subckt or .ends, a continuation line, an element it does not know, a device line without a
     model or with a parameter that is not name=value, a capacitor or resistor without two nets
     and a value. python3 py/mergefingers.py IN.spice OUT.spice
135. **py/modelbench.py.** The model bench: block benches at one corner, the model's fit, and
     model against transistors. signoff runs it once a corner (the bench `model` in
     signoff/jeldix.toml) from the project's root with SIGNOFF_DIR (the run folder),
     SIGNOFF_HEADER (the kit's corner models, .temp, .param vdd, .option seed) and
     SIGNOFF_NETLIST (the listed cells: jeldix_core extracted, jeldix_lines, jeldix_bias and
     jeldix_ifbuf from their schematics). Every ngspice run has a folder of its own under
     SIGNOFF_DIR, with its deck (run.sp), its log (run.log) and a .spiceinit that loads the
     kit's OSDI models and build/model/jeldix.osdi (make model). Up to WORKERS (4) runs go side
     by side, each one ngspice thread: first the block benches and the transistors' cg, then the
     model's. Block benches (transistors; the core is the extracted one, as the locked rows see
     it): gc_6g0, gc_6g5, benches/model/gc.sp at RF -30 dBm: the cells' IF current into a short
     gc_8g0, gc_8g5 at ifn, the RF and LO at the pins and the cells' gates, the LO leaking into
     ifn, the supply current with the LO on, the IF node's admittance under the LO (GC_FREQS:
     the fitted points) gc_6g5_-10dbm the same at 6.5 GHz (F_BIG, a fitted point) and RF -10
     dBm: the core's compression ac benches/model/ac.sp: ports, IF node, buffer, supply and
     reference at rest wake, pd benches/wake_body.inc, benches/pd_body.inc on the whole mixer
     ifbuf_swing benches/model/ifbuf_swing.sp: the buffer alone at rising IF amplitude Model
     runs (model/jeldix.va with the fitted parameters in the IP's place): cg at 7.0 GHz
     (benches/model/cg_model.sp: cg's own sources, record and FFT), the band 6.0-8.5 GHz, an RF
     power sweep at 7.0 GHz, benches/sp.sp, benches/model/wake_model.sp. The transistors' cg at
     7.0 GHz: benches/cg.sp itself, through the header and the netlist. 7.0 GHz (F_CHECK, RF 7.0
     GHz, LO 6.35 GHz) is held out of every fit: no block bench runs there, so the model's cg at
     7.0 GHz against the transistors' (cg_err_db) tests an interpolation. Which points feed
     which parameter: rin_rf, cin_rf ac: the RF port, 6.0-8.5 GHz (least squares) rin_lo,
     cin_lo, c_lorf ac: the LO port and S(rf, lo), 5.35-7.85 GHz k_lo, f_lo, q_lo the four gc
     runs' LO at the cells against the pin (LO 5.35, 5.85, 7.35, 7.85 GHz), least squares, bound
     LO_BOUND_DB a_lo, vl the LO section above, read at 6.35 GHz (vl = a_lo / 2) gc, f_rf, q_rf
     the four gc runs' IF current (6.0, 6.5, 8.0, 8.5 GHz), least squares in dB; the bench fails
     when the worst residual exceeds CV_BOUND_DB ic_max gc_6g5_-10dbm against gc_6g5 (-30 dBm)
     r_if, c_if ac (the node at rest, 0.1-2 GHz) moved by the pumped admittance, which the four
     gc runs give and a least-squares parabola over them gives at 7.0 GHz (modelfit.interpolate)
     l_if, r_ls, r_c ac a_oc, tau_b, r_out, l_out, c_out ac (the buffer, 0.1-8.5 GHz) vbo_max
     ifbuf_swing g_lk the four gc runs' LO current into ifn, each referred through Z_IF and the
     buffer at its LO, interpolated to 6.35 GHz in dB (parabola) di_lo the four gc runs' supply
     current against ac's i_on, referred to a_lo, interpolated to 7.0 GHz (parabola) i_on, r_ref
     ac; i_sleep, g_ref_off pd; tau_w wake Prints 'name = value' lines (cg_err_db, ip1db_dbm,
     cg_model_db, cg_tr_db, band_err_7g0_db (the model's band error, model less transistors, at
     the band point outside the fit where this bench runs the transistors' cg: 7.0 GHz; at 7.5
     GHz, also outside the fit, the transistors' cg is the cg bench's in the same sign-off run,
     against cg_model_7g5_db here), the fitted parameters with the fits' residuals
     (fit_cv_res_*, fit_lo_res_max, fit_g_lk_res, fit_di_lo_res) and the model's figures) and
     writes model_band.csv, model_p1db.csv and model_params.csv in SIGNOFF_DIR. Exits 1 with a
     message on stderr when a simulation, a measure or a fit fails.
136. **py/modelfit.py.** Fits of the Jeldix model's parameters from block-bench results
     (py/modelbench.py runs them). Each fit takes arrays from a block bench and returns the
     parameters of one part of model/jeldix.va, and raises Refused when its input is missing,
     garbled or not what the part can describe (a residual above its bound): a poor fit gives no
     figure. tone(x, k), phasor(x, k) peak amplitude (complex: with its phase) of bin k of a
     coherent record, linear trend removed fit_port(f, z) R || C to a port impedance
     fit_section(f, mag) k, f0, q of k / (1 - (f/f0)^2 + j f/(f0 q)) to magnitudes at three or
     more frequencies (the LO gate line's section) check_points(f, held_out) the fit's
     frequencies: four or more, distinct, none at held_out conversion(...) the model's IF
     current at the cells' conversion for given RF and LO fit_conversion(...) gc, f_rf, q_rf of
     the conversion from four or more RF frequencies, none at the held-out comparison frequency,
     by least squares in dB, refused when its worst residual exceeds its bound interpolate(f, y,
     f_at) a band constant at f_at from the fitted points: a least-squares parabola in f, never
     extrapolated tanh_fundamental(x) first Fourier coefficient of tanh(x cos t): the LO's
     switching function fit_tank(f, z) r_if || (r_c + c_if) || (l_if + r_ls) to the IF node's
     impedance fit_buffer(f, a, zout) open-circuit gain a_oc / (1 + j w tau_b) and output r_out
     + j w l_out + 1/(j w c_out), from the gain into a 50 ohm load and the output impedance with
     the load in place if_current(...) the model's IF current for given RF and LO at the cells
     (numerical) fit_limit(...) ic_max that gives the model the compression measured at one
     large RF fit_swing(v_in, v_out, a) vbo_max of the buffer's tanh limit from its gain at
     rising amplitudes p1db(prf, pout) input 1 dB compression point of a power sweep
137. **py/modeltable.py.** Writes the datasheet's table of the Verilog-A model's figures at each
     corner. Reads, from a sign-off run's spec folder (build/signoff/jeldix/spec after `signoff
     run signoff/jeldix.toml`): - model/CORNER/command.log: the model bench's printed 'name =
     value' figures at that corner; - model/CORNER/model_params.csv: the fit's parameters, whose
     cv_res_<f> lines name the RF points that the conversion section was fitted through (6g0 is
     6.0 GHz); - values.csv: the transistors' cg_band figures at every corner and RF (signoff's
     own table). For each corner (in the order of the configuration) it gives the model's and
     the transistors' conversion gain at 7.0 GHz with their difference, the model's worst band
     error at the RF points that the fit did not use and at those it did (model minus
     transistors, the largest in size, and where), and the model's compression, isolation,
     return loss, LO at ifout, supply power, wake-up and sleep current beside the transistors'
     where the bench prints both. The table replaces the lines between <!-- modeltable: begin
     --> <!-- modeltable: end --> in each file given with --into. Exits non-zero, writing
     nothing, when a file, a figure, a corner's band point or a marker is missing, or a value
     does not parse. python3 py/modeltable.py build/signoff/jeldix/spec signoff/jeldix.toml
     --into doc/datasheet.md
138. **py/noise.py.** Noise-figure estimate of Jeldix from .noise at frozen LO phases (an
     estimate, no sign-off row). Two uses: python3 py/noise.py image [FOLDER] post of the
     noise_image bench (benches/cg.sp run with the LO above the RF: --at frf=5.7e9 --at
     fif=-6.5e8): prints cg_image_db, the conversion gain of the image sideband into the IF
     load, from the run's cg_meta.txt and cg_wave.txt (the same coherent FFT as py/ifpower.py,
     whose readers it uses). python3 py/noise.py reduce NOISE_RUN CG_RUN IMAGE_RUN FT_RUN [--out
     FILE] [--command TEXT ...] NOISE_RUN holds noise_phases.txt and the run.log (temp_c) of
     benches/noise.sp; CG_RUN, IMAGE_RUN and FT_RUN the post.log of the cg run at the signal
     (cg_db), of the noise_image run (cg_image_db) and of the feedthrough run, RF at the IF
     frequency with the same LO (ft_db, py/feedthrough.py). Prints the figures and writes them,
     with the commands given and what the estimate leaves out, to FILE. The reduction.
     noise_phases.txt has one line a frozen LO phase, equally spaced over one LO period: k, the
     three gate offsets (V), and at ifout, 650 MHz, the output noise density s_out and the
     shares of the bench's RF source resistor s_rrf, LO source resistor s_rlo and IF load
     s_rload (V^2/Hz). For white noise modulated by the LO, the time average of the frozen-phase
     densities is the cyclostationary average density, so each density is averaged
     arithmetically over the phases. The mixer's own noise at the output is s_mix = <s_out> -
     <s_rrf> - <s_rload> (the LO source's 50 ohm stays in it, counted with the mixer), as power
     into the load N_mix = s_mix / R_load. The 50 ohm source at T0 = 290 K reaches ifout by
     three paths whose power gains the transients measure: conversion of the signal sideband (G,
     the cg bench's cg_db), conversion of the image sideband (G_img, cg_image_db) and the direct
     path of its own noise at the IF frequency (G_ft, ft_db). The single-sideband noise factor
     is F = (N_mix + k T0 (G + G_img + G_ft)) / (k T0 G), NF = 10 log10 F. A noiseless mixer
     with equal sidebands and no direct path gives F = 2 (3.01 dB). Calibration. The RF source
     is the one source whose answer is known: at ifout it must give k T R_load (G + G_img +
     G_ft) V^2/Hz, T the temperature at which .noise simulates it (temp_c, printed by the deck;
     the reading and the answer are both taken in units of k T R_load, so T drops out of the
     comparison). The frozen phases read it as <s_rrf>; the gap 10 log10(<s_rrf> / (k T R_load
     (G + G_img + G_ft))) in dB is how far the method misreads a known source, and is quoted as
     the estimate's uncertainty beside NF (negative: it reads low). Beside it, nf_ssb_scaled_db
     gives F with N_mix scaled by the same ratio, as if the method read the mixer's own noise as
     far off as it reads the source. Left out by the method (listed in FILE): the sources ahead
     of the cells (the gate lines' losses, their terminations, M1's gate resistance), which
     reach the IF mostly by conversion from 7.0 and 5.7 GHz while the frozen-phase .noise sees
     them only at 650 MHz; noise folded from the LO's harmonics through reactive paths (the
     frozen operating point is quasi-static); the correlation between the sidebands of
     cyclostationary noise. Device noise is simulated at the corner's temperature (tt: 25 C);
     the source term of F is at T0. Refuses, with a message and exit status 1 and no figure: a
     missing, empty or garbled phase file, fewer than MIN_PHASES phases, phase indices that are
     not 0..N-1 in order, a density that is negative, NaN or not a number, shares larger than
     the total, a missing or garbled cg_db, cg_image_db, ft_db or temp_c, a temperature outside
     TEMP_RANGE_C, an RF source share of zero (no calibration), a feedthrough run at another RF
     or LO than FIF and FLO, a run whose folder is not at the noise run's corner, a failed
     operating point in a run's log.
139. **py/plot_cg.py.** Plots conversion gain against RF at each corner from a sign-off run's
     values.csv. python3 py/plot_cg.py build/signoff/jeldix/spec doc/cg_band.png
     signoff/jeldix.toml Reads the cg_band row (columns row, where, value, unit, netlist) and
     draws one curve a corner, with the -6 dB row and the -3 dB typical row at 7 GHz. The title
     names the blocks that the run simulated from their extracted layout (those with a layout in
     the configuration); signoff's netlist column reads 'schematic' whenever any block of the
     bench has none.
140. **py/plot_datasheet.py.** The datasheet's plots, drawn from a sign-off run's folder (make
     datasheet). python3 py/plot_datasheet.py RUN DOCS [PLOT ...] PLOT: sp_band wake model_band
     (default all) RUN is the folder that `signoff run signoff/jeldix.toml` leaves
     (build/signoff/jeldix): RUN/spec/ values.csv holds every row's figure by corner and
     frequency (columns row, where, value, unit, netlist) and RUN/spec/BENCH/CORNER[...]/ each
     run's files. It writes into DOCS, about 700 x 450 px: sp_band.png S11 and LO-to-RF
     isolation against frequency, 5.35-8.5 GHz, every corner (sp_s11.txt and sp_iso.txt of each
     spec/sp/CORNER run; extracted core) wake.png the wake-up at the worst corner (largest
     t_wake in values.csv): supply current and the cells' gate biases against time from en
     rising (spec/wake/CORNER/ wake_wave.txt; extracted core) model_band.png the model's
     conversion gain against RF at each corner (model_band.csv) as lines over the transistors'
     cg_band points (values.csv), and the model's Pout against Pin at 7 GHz (model_p1db.csv)
     with its 1 dB point (row ip1db_model, values.csv); the model bench's files in
     spec/model/CORNER/ Conversion gain against RF at every corner on the extracted core is
     doc/cg_band.png, drawn by py/plot_cg.py from the same folder (the Makefile's datasheet
     target runs both). Each plot's caption (CAPTIONS) names the run and says whether it shows
     the extracted core or the model; it is drawn under the plot and printed. Any missing, empty
     or garbled input stops the script with a message naming the file (exit status 1); no plot
     is drawn from part of its inputs.
141. **py/plot_feedback.py.** Plot the feedback bench: cell gain with and without Lp1 and Lp2
     against frequency. Reads the sweep that benches/feedback.sp writes with wrdata (one
     frequency column and one column a case, with a header of vector names) and draws
     doc/feedback.png. python3 py/plot_feedback.py [feedback_ac.txt] [doc/feedback.png]
142. **py/ringdown.py.** Ring-down of the kicked joints (post of benches/stab.sp).
     benches/stab.sp writes, in its run folder, stab_<lo>_<k>.txt for lo = 0 (DC bias) and 1 (LO
     on) and k = 0 (the copy with no kick), 1, 2, 3 (the copy kicked at joint k), each with the
     columns time, d1_1, d1_2, d1_3 (the three joints' voltages) on one uniform grid, and
     stab_meta.txt with t_kick. For each kicked run this script takes kicked minus unkicked
     (identical sources, so the LO, the bias settling and everything the kick did not cause
     cancel), band-passes it 1-40 GHz (4th-order Butterworth, run forward and backward so it
     adds no delay), takes the norm over the three joints, and finds its peak in three windows
     after the kick: 0.2-1.2 ns (early), 4-5 ns (late) and 14-15 ns (later). It prints, worst
     over the six kicked runs: ring_decay_db = 20 log10(early / late) ring_late_db = 20
     log10(early / later) ring_trend_db = 20 log10(max(late, F) / max(later, F)), F = early x
     1e-4 (80 dB down, under which both windows count as quiet): negative when the ring grows
     between the late and the later window, as a mode in which the cells oppose each other can,
     while the in-phase response has long died away and, for each run,
     ring_decay_db_lo<lo>_k<k>. It refuses (exit 1, no figure) a missing, garbled, short or
     misaligned file, a kick that left no trace, and a run log showing a transient fallback of
     the operating point.
143. **py/rowtable.py.** Writes the table of every sign-off row at each corner into the README
     and the datasheet. Reads values.csv that `signoff run signoff/jeldix.toml` leaves in
     build/signoff/jeldix/spec/ (columns row, where, value, unit, netlist; where is "CORNER",
     "CORNER frf=F", "CORNER sample N" or both, or "the bounding box of CELL" for a drawn cell's
     area, which has no corner) and the rows of the configuration with its includes. For each
     row, in the configuration's order: its limit, the worst figure at each corner (the lowest
     for a 'min' row, the highest for a 'max' row, over the row's frequencies and mismatch
     samples there), the worst of all with where it was found, and what it was simulated on. The
     table replaces the lines between the markers <!-- rowtable: begin --> <!-- rowtable: end
     --> in each file given with --into. Exits non-zero, writing nothing, when values.csv or a
     marker is missing, a value or a where does not parse, a row has no figure at all, or a
     figure belongs to no row of the configuration. python3 py/rowtable.py
     build/signoff/jeldix/spec signoff/jeldix.toml --into README.md doc/datasheet.md
144. **py/runlog.py.** Refuses a bench run whose ngspice log shows a failed operating point.
     ngspice 45 silently replaces an operating point that Newton, gmin stepping and source
     stepping could not find with the end of a short transient ('Transient op started'): the
     figures of such a run rest on a state that need not be a DC solution. Every bench's post
     runs this check on the run folder's run.log; it exits 1 (so the run gives no figure) when
     the fallback shows, or when the log is missing or empty. python3 py/runlog.py [FOLDER]
     (default: $SIGNOFF_DIR)
145. **layout/core.py.** jeldix_core: the drawn core of the Jeldix mixer, in klayout.db with IHP
     SG13G2's PCells. Run by `make layout` as $PYTHON_EXE layout/core.py [OUTDIR]
     (build/gds/drawn). It writes OUTDIR/jeldix_cell.gds (the cascode cell alone) and
     OUTDIR/jeldix_core.gds (the core: the cell drawn once and placed three times, the passives,
     the feeds, the IF network and the enable switches, the ground mesh, every port a labelled
     pin on metal, its prBoundary and the fill keep-outs, unfilled; layout/fill.py fills it).
     Units are um; the database unit is 1 nm.
146. **layout/plot.py.** Draws doc/core.png, a small picture of the drawn core, from
     build/gds/jeldix_core.gds (run `make layout` first): every layer in the kit's colours
     (sg13g2.lyp), the hierarchy flattened, so the three cells, the MIMs and the wiring show.
     Run by `make layout-png` with $PYTHON_EXE: $PYTHON_EXE layout/plot.py
     build/gds/jeldix_core.gds doc/core.png
147. **The cell's floorplan (layout/core.py).** As the drawing script described it:

         The cell: M1 (RF gate) under M2 (LO gate), drawn once; ports g1 d1 s2 g2 d2 vss as ip/cell.sp.
         Floorplan in cell coordinates (um), origin at the guard ring's outer south-west corner. The
         core places this cell three times along x (the gate lines' direction) in this orientation.
           y  0.0- 1.0   ptap ring (south); g1 leaves south on Metal3 across it
           y  2.0- 2.74  M1's gate bus (GatPoly bar, contacts, Metal1), fed at its middle from g1
           y  3.0- 5.0   M1: 20 fingers of 2 um side by side along x. Sources (11 strips): Via1/Via2 in
                         the strips' south half up to the Metal3 vss bar over M1, which ties to the ring
                         at both ends. Drains (10 strips): Via1 in the north half, Metal2 north.
           y  5.4- 6.9   d1 bar (Metal2)   } the joint: both leave east and run north side by side,
           y  7.3- 8.8   s2 bar (Metal2)   } 0.4 um apart, to their pins
           y  9.2-11.2   M2: sources (10 strips) south into the s2 bar; drains (11 strips) north on
                         Metal2 over M2's gate bus into the d2 bar
           y 11.46-12.2  M2's gate bus (Metal1), fed at its west end from g2
           y 12.4-13.4   d2 bar (Metal2); y 13.8-14.8 ptap ring (north); g2, d2, s2, d1 leave north
                         on Metal3 across it
         RF (g1) is south and all that carries LO (g2, the joint, d2) north, with the Metal3 vss bar over
         M1 between them. Each net's vias sit in its own half of a finger, so no two nets' Metal2 run
         side by side over a device: that keeps the joint's and the drain-to-source wiring capacitance
         low. Current (EM limits of the kit, 11 years at 105 C: Metal2/3 2 mA/um, Via1/2 0.4 mA a cut,
         Metal1 0.36 mA a strip under 0.36 um): the joint bars and runs are 1.5 um wide (3 mA), the vss
         bar 2 um (4 mA), at least 20 Via1 on each of M1's and M2's terminals, against about 1.5 mA a
         cell at rest and 5 mA peaks with the LO.

148. **The core's floorplan (layout/core.py).** As the drawing script described it:

         The core's floorplan (um, origin at the south-west corner; x runs along the gate lines):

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

         Every pin of cell k lies in its own 46 um window (x_k - 23 to x_k + 23) in the same order: on the
         N edge vss, lo_k, g2_k (Lp1's ends side by side), dl_k, s2_k, d1_k (Lp2's ends side by side); on
         the S edge vss and g1_k. The cells are one cell placed three times at one pitch in one
         orientation; each has the same RF tap under it, LO tap west of it, strap post west of it and
         the same wiring.

         Ground: the ptap ring and the strap posts and rungs (Metal1, Metal2) are tied to a thick-metal
         mesh: four TopMetal1 bands along x (over the S and N ring sides and over the RF and LO rungs),
         a 4 um TopMetal2 column from the S to the N edge in every cell window (west of the LO tap) and
         one past cell 3, and one on the E edge over the terminations' ground tabs. Each column ends in a
         vss pin at both long edges; rf, lo, rft and lot have a vss pin on each side. The RF taps' ground
         tabs rise into the RF band, the LO taps' fall into the LO band.

         ifn (dl_1) leaves the IF network on Metal4 between Crf and Clo, rises under the TopMetal2 ground
         column west of cell 1 and runs east under the LO band (TopMetal1, vss) into dl_1's via stack,
         so no gate column of cell 1 sees it. Cells 2 and 3 carry the same Metal4 stub from dl_k, so the
         three cells' drain taps see the same wiring.

         The cells sit near the N edge: the joint's runs to their pins are about 30 um of TopMetal2 (the
         extraction is capacitance only, so their inductance, tens of pH against Lp2's 1 nH, is not
         simulated); g1's runs from the RF taps are about 60 um. Bias and enable nets run on Metal4
         (along x) and Metal3 (along y).

149. **The passive groups (layout/core.py).** As the drawing script described them:

         Passive groups: the DC blocks, the gate-line taps, the line terminations with their bias feeds,
         the IF network, the drain line's far end and the enable switches, each one subcell. Every
         function returns (cell, terminals), terminals = {net: (metal, (x1, y1, x2, y2))} in the
         subcell's um, its lower left corner at (0, 0). Top plates are on TopMetal1, bottom plates on
         Metal5, bias, enable and supply nets on Metal2. No labels here: the core's top cell has them.
         A group used more than once is drawn once and placed again (each call makes a new cell); its
         terminals are named by role: DC block 'top' (rf, lo) and 'bot' (rfa, loa); tap 'tap' (g1_k,
         lo_k) and 'vss'; termination 'end' (rft, lot), 'feed' (vgg1, vgg2) and 'vss'.


     The guard ring's ptap1 bars run south and north across the width, west and east between them,
     with Metal1 all round so that the ring is one strap. The vss ladder is a strap west of each
     cell and one past cell 3 (each cell sees the same), from ring to ring, and the two rungs
     across the row. The ground mesh's TopMetal1 bands run along the S and N ring sides the whole
     width and over the rungs across the cell row.
150. **Keep-outs and fill in the extraction (layout/fill.py).** The per-layer keep-outs
     (datatype 23) are the filler's instructions and are not kept: Magic reads them as
     obstructions that shield the wiring under them from its capacitance (and over a device it
     loses the gates). The filled core carries NoMetFiller over its boundary instead, so that no
     fill is added over it later. In the floating copy (for extraction) the metal fill is drawn
     metal, each square a floating conductor, since Magic reads fill (datatype 22) as types that
     carry no capacitance and yet shield the wiring under them; Activ and GatPoly fill is left out
     of it.
