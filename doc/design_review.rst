Jeldix design review
====================

Jeldix is a 6.0-8.5 GHz receive down-conversion mixer on IHP SG13G2. Three cascode drain-mixer
cells with inductive feedback sit on two 50 ohm artificial gate lines and sum their IF currents on
a drain line, fed by a replica bias and followed by an IF network and a source-follower buffer.
The core, the bias block and the buffer are drawn, each signed off on its merged extraction, and
assembled into one macro signed off on its own extraction; every locked row is met.

Every failure case found in the design is listed below with its severity, its fix or the reason
for none, and the test or run that covers it with its result. Severity is high where a locked row
or a check would be judged wrongly, medium where a figure, a budget or the CI time is off, and low
where only the documentation is. Figures are from the extracted core unless they say schematic,
and the figures of DR-1 to DR-9 are from the schematic as the whole circuit was first built.
Records of the runs and the CI times are in doc/runs.md.

1 Design review findings
------------------------

The findings DR-1 to DR-29 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - DR-1
     - With the choke's loss taken as a series resistance for Q = 10 at 7 GHz, its Q at 650 MHz is
       below 1 whatever its value, so Z_IF stays near 100 ohm at 0.35 V and 6 mA. The core then
       loses 4-7 dB and the conversion gain at 7 GHz lands near -8 to -11 dB. A larger choke only
       raises the DC drop, which at ss_cold already pushes M2 out of saturation at the LO crest.
     - high
     - Every inductor is the metal's DC resistance (1 ohm per nH) with a shunt loss for Q = 10 at
       7 GHz (ind_q10). The choke resonates the IF node for a Z_IF of at least 200 ohm with a drop
       under 0.25 V, and M1 runs at low overdrive.
     - cg at every corner with the diagnostic vds2_min_v, ``signoff sim signoff/jeldix.toml ifnode
       --corner tt`` and tests/test_benches.py::test_ind_q10_q_and_rdc. On the schematic cg read
       4.81 dB worst (ss_hot, 6.0 GHz) and 7.28 dB at 7 GHz, tt. The least M2 drain-source voltage
       at 7 GHz was 0.148 V at ss_cold, 0.176 V at ss_hot and 0.212 V at tt. Z_IF was 202.6 ohm at
       650 MHz with its edges at 410 and 916 MHz (tt). ind_q10 reads Q = 10.00 at 7 GHz and R_dc
       1.000 and 45.00 ohm for 1 nH and 45 nH. The IF edges of the final circuit are in line I-3.
   * - DR-2
     - M1's triode Cgd, about 1 fF/um with the joint at 0.7 of the LO, leaks the LO back to the RF
       port. Three 30 um cells in phase give about -23 dB at 7.85 GHz and 60 um cells about -17
       dB, so the 20 dB row fails above about 40 um.
     - high
     - The gate lines are real 50 ohm artificial lines of about 60 degrees a section at 7 GHz, so
       each cell's leak returns with a spread phase and partly cancels. M1's width is bounded by
       the leak, M2 sits near cut-off at rest and the IF is taken at cell 1's end of the drain
       line.
     - sp at every corner and ``make dr2`` (benches/dr2.sp, four copies of the mixer with real or
       lumped lines, with and without the taps). Isolation read 30.6 dB worst (ss_cold) and 34.4
       dB at tt on the schematic, 31.0 dB worst on the first extracted core and 29.59 dB worst on
       the final one. At tt on the schematic the worst over 5.35-7.85 GHz is 34.97 dB with the
       real lines, 32.19 dB lumped with the taps, 23.45 dB lumped without them and 20.85 dB with
       real lines and no taps, and 43.02 against 32.53 dB at 7 GHz. The phase spread cancels 10.5
       dB at 7 GHz but 2.8 dB at 7.85 GHz, where the margin comes from M1's width and the taps.
   * - DR-3
     - At DC bias M1's triode conductance damps the joint, while at each LO crest M1 saturates and
       M2's gm peaks, so the feedback's negative resistance is about three times larger. A cell
       could pass a kick at DC bias and oscillate under the LO, and cg, reading only the IF bin,
       would report a raised, passing gain. A single kicked run also counts the slow settling of
       the IF and bias networks as ringing.
     - high
     - stab runs kicked and unkicked copies with identical sources and takes their difference,
       band-passed 1-40 GHz with steps of at most 2 ps, once at DC bias and once with the LO on.
       py/ifpower.py refuses a record with a tone off the mixing grid above the IF.
     - stab at every corner, tests/test_ifpower.py case offgrid_above_if and
       tests/test_ringdown.py. On the schematic ring_decay_db read 55.4 dB worst (ss_cold),
       ring_late_db 91.0 dB worst (ff_cold) and ring_trend_db 0 at every corner. On the final
       extracted core stab_ring reads 46.04 dB worst (ss_cold). The off-grid tone 6 dB above the
       IF is refused.
   * - DR-4
     - At ss_cold an nMOS switch in series with the reference diode has 1.08 V on its gate and
       about 0.8 V at its source, so it cannot pass 50 uA. The bench mirror then hits its rail,
       every bias collapses and t_wake fails. Placed in the diode's source instead, the switch
       lets the mirror gates float up in sleep.
     - high
     - A transmission gate leads from iref into the diode, and a pull-down empties the mirror
       gates in sleep (ip/bias.sp). Every bench prints the iref pin's voltage against the bench
       mirror's compliance and exits non-zero beyond it.
     - wake and pd at every corner. On the schematic the pin sat at 0.597 V against 0.685 V of
       compliance at ss_cold, 0.635 V against 0.745 V at ss_hot and 0.544 V against 1.035 V at
       ff_hot, with 49.5-51.4 uA delivered. The sleep current into iref was 0.057 uA at ff_hot.
   * - DR-5
     - ngspice gives a source that delivers current a negative current. i_pd = I(vdd) + I(iref)
       taken literally is then negative and passes any leak, and V x I(vdd) passes 20 mW likewise.
     - high
     - The benches read delivered currents through zero-volt ammeters pointing into the pins, and
       a run fails if either is below -0.1 uA. py/ifpower.py refuses negative delivered power.
     - tests/test_benches.py::test_pd_known_answer (tests/cases/pd_resistor.sp at ff_hot) reads
       28.09 uA for 47 kohm at 1.32 V, which is the known 28.09 uA. tests/test_ifpower.py case
       supply_sign. i_pd reads 0.63 uA worst (ff_hot).
   * - DR-6
     - Settled taken as the mean of the last 200 ns of the same run passes a bias that settles
       fast to a wrong value, and it moves with a microsecond tail. ngspice 45 silently replaces a
       failed operating point with a transient one.
     - high
     - Settled is the .op with en high, and the last 200 ns must lie within 0.2 % of it. Every
       bench fails when its log shows the transient fallback (py/runlog.py).
     - wake at every corner, tests/test_benches.py::test_wake_refuses_a_starved_bias
       (tests/cases/wake_starved.sp) and tests/test_runlog.py. t_wake reads 376 ns worst (ss_cold)
       and 301 ns at tt. The starved-bias run prints no figure, and a log that shows the fallback
       voids the run.
   * - DR-7
     - sg13_lv_nmos defaults to rfmode = 0, with no gate resistance or substrate network. Kim's
       silicon needed 8-10 dBm of LO against 4 dBm simulated, which was put down to an
       underestimated gate resistance.
     - high
     - Both cell devices use rfmode=1 with 2 um fingers, in the schematic and as extracted.
     - ip/cell.sp and the extracted netlist read
       (build/signoff/jeldix/netlists/jeldix_core.spice). All 120 fingers of the six RF devices
       carry rfmode=1, and the four switch and inverter nMOS do not, as in the schematic. The
       merged netlist keeps rfmode=1 on its six devices (line E-1).
   * - DR-8
     - With gm 80 mS and body effect the follower with Cc and Cout gives about -3.4 dB. Reaching
       -3 dB needs 105-130 mS and 10-13 mA, which breaks the 20 mW row.
     - high
     - The buffer runs at no more than 8 mA and at least 80 mS from its width, with -3 dB
       budgeted, and the core carries the rest of the gain.
     - ``signoff sim signoff/jeldix.toml ifbuf --corner tt`` (benches/ifbuf.sp, schematic). The
       buffer gives -2.52 dB from its gate and -2.93 dB from ifn through Cc, at 7.25 mA with gm
       101.9 mS. The other corners were run once on a scratch copy while the buffer was designed
       (-2.27 to -2.84 dB, 6.2-8.2 mA), not by this bench in CI. p_supply read 14.5 mW at tt then
       and reads 15.61 mW on the final extracted circuit.
   * - DR-9
     - Thirty band runs, 8 mismatch samples and the model's own runs at 5 corners, each paying the
       kit's load, reach about 2 h at 2 min a run.
     - medium
     - One cg run takes at most 25 s with a minimal .save, the faults are aimed at short benches,
       and the model reruns only the 7 GHz point.
     - ``signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0 -j 1`` took 22.1
       s wall with reltol 1e-3, steps up to 5 ps and only the IF, supply and diagnostic nodes
       saved (design note 20). The whole CI, ``bash .ci/run`` on a clean clone, took 373 s wall
       then. Later CI times are in doc/runs.md.
   * - DR-10
     - In a configuration of kind analog every row whose bench holds a listed cell without a
       layout fails, so a core bench that lists jeldix_lines or jeldix_bias as cells can never
       pass.
     - high
     - signoff/jeldix_core.toml lists only the drawn core. Its row's bench, benches/ifnode.sp,
       includes ip/lines.sp, ip/bias.sp and ip/ifbuf.sp as plain subcircuits.
     - ``signoff run signoff/jeldix_core.toml`` gave SIGNOFF PASS with core_zif met after
       extraction at each of its corners, 200 ohm at tt, 210 ohm at ss_cold and 189 ohm at ff_hot
       then. The final core reads 201.8 ohm at tt and 192.4 ohm worst (ff_hot).
   * - DR-11
     - The kit's DRC limits one MIM device to 5625 um2 (MIM.g), and Cc as one 115.47 um square
       (13,333 um2) breaks it. The core's MIMs total about 26,900 um2 of the 0.06 mm2 area budget
       before spacing.
     - high
     - Every capacitor over 5625 um2 is built of equal parallel units, in ip/core.sp and the
       layout alike, so LVS matches unit for unit. Cc is four 5.0 pF units (57.7 um square), and
       Ct (3329 um2) is the largest other MIM.
     - ``signoff run signoff/jeldix_core.toml`` (drc, lvs) and ``signoff sim signoff/jeldix.toml
       cg --corner tt --at frf=7e9 --samples 0``. DRC is clean in the kit's KLayout deck, and LVS
       matches 34 devices and 32 ports with the four Cc units unit for unit. core_area was 56,703
       um2 (443 x 128 um) then. cg at tt, 7 GHz read 7.29 dB on the schematic with the four units
       (7.28 dB before) and 7.15 dB on the extracted core. Two units (10 pF) gave 7.10 dB, so 20
       pF stays.
   * - DR-12
     - Once jeldix_core is simulated from its layout, a patch to ip/cell.sp or ip/core.sp leaves
       every bench as it was and the fault is not caught. A model fitted from the schematic cell
       would then move while the transistors do not.
     - high
     - Circuit faults go into blocks that stay schematic (rf_line_decimal in ip/lines.sp and
       ifbuf_cout_decimal in ip/ifbuf.sp). A slip inside the core is the layout fault rf_tap_size,
       a patch to layout/core.py rebuilt by make layout. The model bench takes every core figure
       from block benches on the extracted core.
     - The faults checks of ``signoff run signoff/jeldix.toml`` and ``signoff run
       signoff/jeldix_core.toml``. Each fault is caught in its own configuration (lines M-3, M-4
       and C-6).
   * - DR-13
     - A faithful model fitted from the faulted circuit follows the fault, so model_cg_err stays
       within 1 dB and cannot catch it.
     - high
     - The project's own row cg_model_7g holds the model's cg at 7 GHz to at least -3 dB at every
       corner, and the fault ifbuf_cout_decimal is aimed at it.
     - The faults check of the sign-off run, and a patched copy's model bench at ss_hot (``signoff
       sim signoff/jeldix.toml model --corner ss_hot --samples 0``). The model read -15.36 dB
       against the transistors' -15.58 dB, so model_cg_err stayed met (0.21 dB) while cg_model_7g
       failed by 12 dB. The fit followed the fault, with the buffer's output capacitor fitted at
       0.33 pF against 35.0 pF clean. On the final circuit the faults check reads cg_model_7g at
       -16.9 to -14.9 dB.
   * - DR-14
     - A configuration with benches but no row stops signoff run, and make check runs every
       ``signoff/*.toml``. The ``at`` option cannot vary res or cap, so a failing passives
       crossing cannot become a row that way. Extracted RF transistors are simulated finger by
       finger, so the cg and stab run times of 22 s and 124 s are no longer known, and faults
       rerun their rows at every corner.
     - medium
     - The crossings' corners live in tests/crossings/crossings.toml, outside signoff/, and run
       only from make crossings. One extracted cg run and one extracted stab run at tt were timed
       right after the first extraction, and the layout fault is aimed at lvs.
     - ``time signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0`` and the
       same for stab. One extracted cg run took 22.1 s with steps up to 5 ps and 25.5 s with the
       2.5 ps steps now used (design note 31), and one stab run 135 s. ``signoff run
       signoff/jeldix.toml`` took 301 s and ``signoff run signoff/jeldix_core.toml`` 19 s with its
       fault. No row was dropped.
   * - DR-15
     - The conversion section was fitted through exactly three points, 6.0, 7.0 and 8.5 GHz. Three
       parameters through three points are exact, so the residual bound never bit, and at 7.0 GHz
       the RF side equalled the transistors by construction. model_cg_err saw only the IF node's
       and the buffer's fits.
     - high
     - The conversion is fitted by least squares at 6.0, 6.5, 8.0 and 8.5 GHz with a 0.1 dB
       residual bound, the compression at 6.5 GHz, and the LO's figures are interpolated to 7.0
       GHz, so 7.0 GHz lies outside every fit. The datasheet states the band error at the unfitted
       points (py/modeltable.py).
     - The sign-off run's model bench, tests/test_modelfit.py (67 tests and one listed miss) and
       tests/test_modeltable.py. The tests recover known parameters, fail a point moved by 0.5 or
       1 dB, and refuse three points, a 7.0 GHz point, NaN or garbled records. model_cg_err read
       0.12-0.27 dB then, 0.02-0.24 dB at 7.5 GHz and at most 0.25 dB at the fitted points, with
       fit residuals of 0.005-0.028 dB. The final circuit reads 0.26-0.47 dB (line I-4).
   * - DR-16
     - RF at 650 MHz and -30 dBm, with the LO on at 6.35 GHz and 4 dBm, gives -22.0 dBm at ifout,
       a feedthrough gain of +8.0 dB against 7.15 dB of conversion gain. An interferer at the IF
       frequency passes straight through, and the model has no such path.
     - medium
     - The figure is stated with its run in the datasheet and the README, and the model lists it
       under what it leaves out. No RF high-pass was added, since it lies beyond the
       specification.
     - ``make feedthrough`` at the five corners (py/feedthrough.py with tests/test_feedthrough.py,
       every run recorded in doc/feedthrough.md). It read +8.10 dB at tt and +6.66 to +8.84 dB
       then, and reads +6.60 dB at tt and +4.53 dB (ss_hot) to +7.84 dB (ff_cold) on the final
       circuit.
   * - DR-17
     - The frozen phases read the RF source's share at ifout as about 9.8 kT0R where the
       transients give 16.2 kT0R, about 2 dB low, and the noise of the direct feedthrough was not
       counted. Upstream noise at 7 and 5.7 GHz is seen only at 650 MHz.
     - medium
     - The direct feedthrough is measured by one transient and counted, the known-source
       calibration is printed with its gap quoted as the uncertainty, and the upstream sources are
       listed as left out.
     - ``make noise`` and tests/test_noise.py, which checks the calibration arithmetic to 1e-3 dB,
       catches six deliberate slips and refuses missing, garbled or mismatched runs. The estimate
       read 13.7 dB +/- 2.0 dB then (10.30 against 16.34 kT0R) and reads 13.9 dB +/- 1.0 dB on the
       final circuit (line I-2).
   * - DR-18
     - All vss left through one 3 x 6 um Metal2 pin, and the taps and terminations returned
       through a 3 um ring. With vss behind 100 pH + 2 ohm isolation fell from 35.0 to 24.1 dB,
       and behind 200 pH + 2 ohm to 18.8 dB, under the 20 dB row. The extraction is capacitance
       only, so sign-off treats vss as one ideal node.
     - high
     - The core has 19 vss pins, 18 of them on TopMetal2 beside rf, lo, rft and lot, in every cell
       window on both long edges and at the east corners. A TopMetal1/TopMetal2 mesh ties them to
       the taps, terminations, cell straps and substrate ring. The datasheet states the ground
       connection.
     - ``make ground`` at the five corners (benches/ground.sp, py/ground.py with
       tests/test_ground.py, the pin count from py/gdspins.py with tests/test_gdspins.py). With
       one pin the worst isolation was 34.52 dB on the ideal ground, 24.02 dB behind 100 pH + 2
       ohm and 18.63 dB (ss_hot) behind 200 pH + 2 ohm. With 19 pins it is 29.59 dB ideal, 30.32
       dB behind 200 pH and 26.14 dB (tt) behind 1600 pH + 2 ohm a pin, with rl_rf at least 14.84
       dB throughout. The mesh's own impedance and the leads' mutual inductance are not simulated.
   * - DR-19
     - density = true was not set, and the kit's density deck failed seven rules on the core
       (Activ 10.7 %, GatPoly 0.13 %, Metal1-4 1.2-10.8 %, TopMetal2 5.7 %). Chip-level fill would
       then land beside the gate-line, joint and LO runs, which the signed-off extraction never
       saw.
     - high
     - The core carries its own fill (layout/fill.py, the kit's filler with keep-outs over the
       cells, the RF, LO and joint runs and the taps) with density = true. The rows run on an
       extraction that holds the fill, drawn as floating metal and folded (py/foldfloat.py).
     - ``signoff run signoff/jeldix_core.toml`` with the kit's density deck,
       tests/test_foldfloat.py and ``make dr19``. Every density rule is met (Activ 44.1 %, GatPoly
       20.6 %, Metal1-4 36.1-46.7 %, Metal5 49.5 %, TopMetal1 55.3 %, TopMetal2 36.1 %), and 8,543
       floating nets are folded. At tt, unfilled against filled, cg reads 7.33 / 7.38 / 6.28
       against 6.98 / 7.03 / 5.99 dB at 6.0 / 7.0 / 8.5 GHz, rl_rf 21.17 against 18.69 dB and
       iso_lo_rf 34.04 against 33.95 dB. The IF node and the line taps were retuned with the fill
       in (design notes 74 and 75).
   * - DR-20
     - Of the core's 32 pins, 24 go to off-core inductors, the bias block or the buffer, and there
       was no LEF and no boundary. Lp1's two ends were 23.8 um apart with three pins between. The
       spirals, 100-200 um across on a 46 um pitch, need long leads, and neither the leads nor the
       spirals' capacitance were budgeted.
     - high
     - The pins are reordered in a 46 um window a cell, so that each inductor's ends are
       neighbours 5.2 um apart. Every core pin carries a lead at its budget (ip/leads.sp) in every
       bench, ind_q10 carries each end's capacitance, and layout/lef.py writes a LEF with a
       boundary. The datasheet states the budget as a condition on the assembly.
     - py/pintable.py with tests/test_pintable.py, every row of the sign-off run with the leads,
       and signoff's lef check (3 of 3, CLASS BLOCK, 461.1 x 128 um, 32 pins). The floorplan
       estimate of the north-edge runs (250-560 um) exceeds the 0.15 nH budget, so the assembly's
       runs remain to be drawn.
   * - DR-21
     - signoff gives 20 single-finger instances a device. At 7 GHz M1 reads 59.8 fF and 6.3 ohm of
       gate resistance against 40.3 fF and 43.3 ohm as one 20-finger instance. cg, isolation and
       return loss move by up to 3.8 dB, though no row flips, and the noise estimate sees the low
       gate resistance.
     - medium
     - The extraction is merged back into the drawn devices (py/mergefingers.py) and the rows are
       signed off on it. The finger-by-finger runs at tt are kept for comparison, and the
       datasheet states the spread.
     - ``make dr21`` (py/dr21.py with tests/test_dr21.py) and benches/fingers.sp (checked on two
       known series R-C, tests/cases/fingers_rc.sp). Then cg read 6.47 / 7.15 / 7.61 dB finger by
       finger against 6.73 / 7.07 / 7.36 dB merged, rl_rf 15.58 against 16.10 dB, iso_lo_rf 35.02
       against 38.83 dB and ring_decay 65.4 against 61.4 dB. M1's gate at rest reads 86.6 fF and
       6.0 ohm against 63.6 fF and 43.5 ohm. The datasheet holds the comparison on the final
       circuit. No row flips.
   * - DR-22
     - The drawing added 12.7 fF on d1, 11.1 fF on s2 and 5.2 fF across Lp2, while 1 nH had been
       chosen on the schematic at an earlier bias. cg at 6.0 / 8.5 GHz read 6.20 / 7.64 dB at 0.5
       nH, 6.47 / 7.61 dB at 1.0 nH and 6.85 / 7.52 dB at 1.5 nH, so the band's weakest point
       could gain 0.38 dB.
     - medium
     - Lp2 is swept on the extracted core with the leads at tt and ss_hot, and the value that
       lifts the band's worst point is kept, 0.5 nH where it was 1 nH. Lp1 came down from 3 to 2
       nH (design note 73).
     - ``make lp2`` (py/lp2sweep.py with tests/test_lp2sweep.py), 7 runs and 84 points, all exited
       0. The weakest point (ss_hot, 8.5 GHz) reads 3.17 dB at 0.5 nH, falling to -0.14 dB at 2.0
       nH. The gain still rises at the lower end, and a smaller Lp2 was not run.
   * - DR-23
     - g2_1 coupled 4.57 fF to the drain line against 3.30 fF for g2_2 and g2_3, and g1_1 0.52 fF
       to ifn against 0.002 fF, because ifn's runs passed under and beside cell 1's gate columns.
     - medium
     - ifn reaches dl_1 on Metal4 under the LO ground band without passing cell 1's gate columns,
       and cells 2 and 3 carry the same stub.
     - py/coupling.py with tests/test_coupling.py on build/folded/jeldix_core.spice. g2_k couples
       3.522 / 3.526 / 3.516 fF to the drain line (spread 0.3 %) and g1_k 0.006 / 0.002 / 0.002 fF
       to ifn. Every tabled coupling of the three cells agrees within 0.7 % against a 10 % bound.
   * - DR-24
     - The datasheet's model table started at its first data row, with no header.
     - low
     - py/modeltable.py writes the table with its header between markers from the sign-off run
       (make datasheet, in make check).
     - tests/test_modeltable.py and the datasheet read. The table has its header, and its figures
       come from the same run as the row table.
   * - DR-25
     - ifbuf_cout_decimal patches ip/ifbuf.sp. Once jeldix_ifbuf is drawn, the models
       configuration simulates its extraction and runs no LVS, so the patch moves nothing,
       cg_model_7g stays at 7.35 dB and the faults check fails. The same holds for a slip in
       ip/bias.sp.
     - high
     - The fault that must move a model figure moves into ip/lines.sp, which stays schematic. A
       slip in a drawn block becomes a layout fault, caught by that block's own LVS.
     - The faults check of CI. rf_line_decimal (lg = 12n in ip/lines.sp) is aimed at cg_model_7g:
       on a copy ``signoff sim signoff/jeldix.toml model --corner tt`` read -8.67 dB with
       model_cg_err 0.08 dB, so the model follows the slip. In ``signoff run`` on each block's
       configuration, bias_grid_unit (a mirror unit drawn as another's) and ifbuf_cout_decimal
       (Cout's units at a tenth of their sides in ip/ifbuf.sp) were caught by lvs, and
       rf_tap_size by the core's.
   * - DR-26
     - Two cores joined at the IF node double its conductance, so Z_IF halves (205 to 102 ohm by
       an R-L-C fit), and each LO line gets -0.5 dBm (4 dBm split, less 1.5 dB of balun loss). A
       schematic stand-in fell from 7.52 to 2.12 dB at tt, 7 GHz and from 5.11 to -0.10 dB at
       ss_hot, 6 GHz, about -0.9 dB at the extracted worst corner against a goal of at least 3 dB.
     - medium
     - The balanced version's conversion gain is budgeted about 5.4 dB under the single-ended
       macro's, with goals of at least -3 dB at every corner and +2 dB at 7 GHz, tt, at today's
       currents (19.0 mW at tt). R_IF and the LO balun's loss are the levers.
     - The balanced configuration's cg rows. The balanced version is not built, so they have not
       run.
   * - DR-27
     - A two-tone stand-in at tt (7.00 and 7.05 GHz, -20 dBm each) gave IIP3 +1.3 dBm with no
       shunt, +4.1 dBm with 200 ohm (CG 1.09 dB), +4.9 dBm with 100 ohm (CG -2.5 dB) and +5.5 dBm
       with 50 ohm (CG -7.0 dB). The cells' input side caps it, so a shunt on the IF node cannot
       give +5 dBm at a 6 dB gain cut.
     - medium
     - The high-linearity mode's goal is an IIP3 of at least +4 dBm with CG at least 0 dB, with
       its shunt to vdd so that sleep draws nothing through it. More would need the input
       linearised.
     - A two-tone bench on transistors in the high-linearity mode. The modes are not built, so it
       has not run.
   * - DR-28
     - A configuration with no row stops, and so does one whose rows are all stretch or size rows.
       Once the leaves are drawn their estimated inter-block loads go, and the routes between them
       exist only in the macro's GDS, so the wiring between the blocks is never simulated.
     - high
     - The assembly's configuration (signoff/jeldix_macro.toml) carries one binding row on the
       extracted macro, cg at 7 GHz at tt, ss_hot and ff_cold, with the lines as plain
       subcircuits.
     - The macro's row, macro_cg_7g. ``signoff run signoff/jeldix_macro.toml`` on the extracted
       macro read 7.96, 5.42 and 9.59 dB at tt, ss_hot and ff_cold (at least -3 dB), with DRC,
       density, LVS, extraction and LEF passed, SIGNOFF PASS in 89 s.
   * - DR-29
     - The buffer's follower (rfmode=1, ng=600) would be simulated as 600 single-finger RF
       instances, five times the core's 120, and 2,400 in stab's four copies. Scaled from the
       core's recorded figures that is about 930 s a cg run and 62 minutes a stab run, and a
       balanced configuration doubles the core's instances.
     - medium
     - Every drawn block is signed off on a merged extraction, as the core is, and one extracted
       cg run and one stab run are timed at tt after each block is drawn.
     - The recorded timings (doc/runs.md, section 7). The buffer's 1,544 extracted fingers merge
       into 7 devices and the bias block's 156 into 17. One cg run at 7 GHz, tt, took 48.6 s in
       ngspice before the blocks were drawn and 50.9 s after, the two decks side by side.

Two requests were not taken up. M2 need not stay saturated at every LO crest, since a
drain-pumped cell works with M2 as a switch there, and the headroom is budgeted instead. The
isolation target of 26 dB became a 24 dB schematic target with the lines' cancellation added,
while the locked row of 20 dB is unchanged.

Found sound on the signed-off core were the three cells, one cell in one orientation with their
joint nets equal within 0.03 fF, and rfmode=1 on all 120 RF fingers. LVS matched uniquely, the
kit's main and antenna decks were clean, current density at 105 C was within the kit's limits by at
least 2x, and every MIM was under 5625 um2. The model's compression held (the transistors at tt
read 1.04 dB down at the model's -7.76 dBm), and the three planted faults were real slips that
apply cleanly.

2 Findings of the work
----------------------

The findings below came up in the work itself, grouped by its parts.

2.1 Stability
~~~~~~~~~~~~~

One finding concerns the stability bench.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - S-1
     - One run that kicks all three joints mostly excites the damped in-phase response. A weak
       mode in which the cells oppose each other can grow slowly and still read over 20 dB from
       0.2-1.2 ns to 4-5 ns, and the cg record ends at 30 ns.
     - high
     - benches/stab.sp kicks one joint a copy, takes the worst over the three kicks and both
       states, and runs to 15.5 ns after the kick. Two rows of the project's own hold the late
       windows, stab_late (14-15 ns against 0.2-1.2 ns, at least 40 dB) and stab_trend (4-5 ns
       against 14-15 ns, at least 0 dB, under an 80 dB floor).
     - tests/cases/ringdown/growing_opposed.json, a fast in-phase response with a 3 % opposed mode
       growing with a 10 ns time constant. It reads 21.0 dB on the locked figure, which would
       pass, and -9.5 dB trend and 11.5 dB late, which fail the new rows. On the schematic
       ring_late_db read 91.0 dB worst and ring_trend_db 0 dB at every corner, and on the final
       extracted core stab_late reads 92.61 dB worst and stab_trend 0 dB.

2.2 Corners, mismatch and the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The findings of the corners, the mismatch and the drawn core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - C-1
     - A crossing of the ranges outside the five corners could stop a block or miss a row. The
       crossings are fast and hot at 1.08 V, and slow transistors with best-case passives and fast
       ones with worst-case passives, at -40 C and 105 C.
     - high
     - Each block's shortest bench runs once at each crossing, outside CI. A failing crossing
       would become a corner or a row, and none failed.
     - ``make crossings`` (doc/crossings.md, py/crossings.py with tests/test_crossings.py), run on
       the schematic core and again on the extracted core. The worst extracted figures are cg_band
       4.78 dB (ss_bcs_hot, 6.0 GHz), rl_rf 13.4 dB and iso_lo_rf 30.4 dB (ff_wcs_cold), i_pd 0.63
       uA and t_wake 355 ns (ff_wcs_hot), stab_ring 61.8 dB (ss_bcs_cold) and stab_late 94.5 dB
       (ff_hot at 1.08 V).
   * - C-2
     - Only gain and power were held over the mismatch samples, while LO-to-RF isolation depends
       on the three cells matching.
     - high
     - The project's own row iso_lo_rf_mismatch holds isolation over the 8 fixed-seed samples at
       tt, and benches/rest.sp reads the cells' rest currents.
     - The sign-off run's iso_lo_rf_mismatch read 34.5 dB worst then and reads 33.2 dB (sample 2)
       on the final circuit. ``signoff sim signoff/jeldix.toml rest --corner tt --samples 8`` gave
       a sigma of the mean cell current of 3.96 % on the schematic core and 3.60 % extracted. cg
       at 7 GHz spread over 6.75-7.51 dB then (sigma 0.31 dB).
   * - C-3
     - The rows were held on a schematic core with estimated wire loads.
     - high
     - layout/core.py draws the cell once (18.8 x 14.8 um) and places it three times at a 46 um
       pitch in one orientation, each with the same strap, taps and wiring. The cells sit near the
       LO edge, so the joint's runs are about 30 um (design note 32). Every row simulates the
       extracted core through jeldix_core's layout key, and the core lost its estimated wire
       loads.
     - ``signoff run signoff/jeldix_core.toml`` gave DRC clean, LVS matched, 661 fF of extracted
       wiring and a core_area of 56,703 um2 then. ``signoff run signoff/jeldix.toml`` met every
       row after extraction, with cg_band 4.51 dB (ss_hot, 6.0 GHz), rl_rf 13.7 dB (ss_cold) and
       iso_lo_rf 31.0 dB (ss_cold). signoff's table labels the rows "met on the schematic" because
       the lines, bias and buffer have no layout.
   * - C-4
     - The datasheet had no picture of the drawn core.
     - low
     - layout/plot.py (``make layout-png``) draws doc/core.png in the kit's layer colours.
     - doc/core.png read, with the three cells visible.
   * - C-5
     - The figures of DR-2 were quoted from a one-off run whose deck was not kept.
     - low
     - benches/dr2.sp keeps the deck, run by ``make dr2``.
     - ``make dr2``, with its figures in line DR-2.
   * - C-6
     - A slip in the drawn core must be caught, and a circuit fault there changes nothing (DR-12).
     - high
     - The [[fault]] rf_tap_size in signoff/jeldix_core.toml (tests/faults/rf_tap_size.patch)
       draws the RF taps at the LO taps' 15 um, is rebuilt by make layout and is aimed at lvs.
     - The faults check of ``signoff run signoff/jeldix_core.toml``. lvs reports "XCg1 is cap_cmim
       area=196 in the schematic and area=225 in the layout", and the same for XCg2 and XCg3.
   * - C-7
     - The LO that reaches ifout was not reported, though a user's IF stage must reject it.
     - medium
     - cg prints lo_ifout_dbm (py/ifpower.py, with the known-tone cases if_10mv, lo_leak_half and
       lo_leak_above_if in tests/cases/ifpower/), and the datasheet states it.
     - The sign-off run's cg benches. The worst read -15.5 dBm then (ff_cold, RF 6.0 GHz, IF -22.3
       dBm there) and reads -14.3 dBm on the final circuit. No row was traded for it.
   * - C-8
     - The results table did not say for each row whether it came from the schematic or the
       extracted core, nor from which run.
     - low
     - Each row names its source, and the table names the run. It is generated into the README and
       the datasheet by py/rowtable.py.
     - README.md read and tests/test_rowtable.py.

2.3 Model, circuit faults, noise and datasheet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The findings of the model, the circuit faults, the noise estimate and the datasheet are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - M-1
     - model_cg_err (at most 1 dB) needs a model that is independent of the cg run it is held
       against.
     - high
     - model/jeldix.va is one module of ddt sections and tanh only, with the top level's pins. Its
       parameters come from block benches at each corner on the extracted core, never from the cg
       run it is compared with.
     - ``signoff run signoff/jeldix.toml``. model_cg_err read 0.09-0.28 dB then (worst ff_hot) and
       ip1db_model -9.2 dBm worst (ss_cold) against the -15 dBm stretch aim. The three-point fit
       was later found nearly circular (DR-15).
   * - M-2
     - A fit that accepts garbage or fits poorly gives a wrong model figure without notice.
     - high
     - Each fit refuses input that is missing, garbled or beyond what its part can describe.
     - tests/test_modelfit.py with tests/cases/model/, in make test. Synthetic data recover the
       parameters that made them, and a poor fit, garbage, broken .ac files, a garbled waveform, a
       missing column and a deck without the top level's include fail.
   * - M-3
     - A slip in a schematic block must fail a locked row.
     - high
     - The [[fault]] rf_line_decimal (tests/faults/rf_line_decimal.patch) writes the RF gate
       line's section as 12 nH for 1.2 nH in ip/lines.sp, with fails = spec:rl_rf.
     - The faults check of the sign-off run. rl_rf read 0.42-0.46 dB under the fault against
       13.7-15.6 dB clean then, and reads 0.39-0.42 dB at the five corners on the final circuit
       (0.40 dB at tt against 18.69 dB clean).
   * - M-4
     - A fault in a block must move a figure of the model (DR-13).
     - high
     - The [[fault]] ifbuf_cout_decimal (tests/faults/ifbuf_cout_decimal.patch) draws Cout as 0.3
       pF for 30 pF in ip/ifbuf.sp, with fails = spec:cg_model_7g. The IP has no logic, so no
       logic fault applies.
     - The faults check of the sign-off run. cg_model_7g fails, at -16.9 to -14.9 dB on the final
       circuit.
   * - M-5
     - ngspice has no periodic noise analysis and its devices are silent in transient, so a noise
       figure needs another method, and rppd might make no noise in .noise.
     - medium
     - An estimate from .noise at frozen LO phases, labelled as such, with its method and what it
       leaves out in the datasheet. rppd's noise is checked first.
     - tests/cases/rppd_noise.sp (tests/test_benches.py) reads within 1e-5 of 4kT Re(Z) at 1 MHz
       and 650 MHz. ``make noise`` (py/noise.py with tests/test_noise.py) gave 11.6 dB then, with
       16 and 32 phases agreeing. Later figures are in lines DR-17 and I-2.
   * - M-6
     - The README and the datasheet could carry different figures from different runs.
     - low
     - make datasheet, in make check, redraws the plots (py/plot_cg.py, py/plot_datasheet.py) and
       writes the row table into both from the sign-off run (py/rowtable.py).
     - tests/test_rowtable.py and tests/test_plot_datasheet.py. CI regenerates tables and plots
       identical to the committed ones.
   * - M-7
     - The datasheet omitted M2's gate past the kit's 1.6 V rating at the band top, and gave the
       model's compression point as the macro's.
     - low
     - Sections 4.2, 5 and 9 state both.
     - None: a change of the datasheet alone.

2.4 Merged extraction and CI time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The findings of the merged extraction and its CI time are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - E-1
     - Finger by finger the core simulated 6 to 11 times slower, with 36 % more gate capacitance
       and a seventh of the gate resistance of the drawn device (DR-21).
     - medium
     - py/mergefingers.py merges each device's exactly parallel fingers into the drawn device, and
       signoff/jeldix.toml names the merged netlist as the core's ``extracted``.
     - tests/test_mergefingers.py (a hand-worked case, fingers that must stay apart, the reversed
       order, ten garbled netlists and a missing one refused, the core as built) and ``make
       extracted``, which merges 120 fingers into 6 devices (w=40u ng=20 rfmode=1 pre_layout=0).
       The sign-off run accepted it and met every row, and rf_tap_size is still caught by lvs.
   * - E-2
     - CI took 9130 s wall finger by finger on 88e585d (spec check 5532 s, faults check 3411 s),
       past the 25 minute bound.
     - medium
     - The merged extraction and two cuts in the model bench's own sweep (design note 55). Every
       row, corner, mismatch sample and fault is kept, and no limit or solver setting changed.
     - ``bash .ci/run`` on a clean clone of 55cd0a0, green in 718 s wall, with the sign-off run at
       662 s (spec 348 s, faults 314 s). The timings are in doc/runs.md.

2.5 Integration
~~~~~~~~~~~~~~~

The findings of the integration of the drawn core, with its leads, spirals and fill, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - I-1
     - After ip/lines.sp changed, the patch of rf_line_decimal no longer applied and CI went red
       (design note 78).
     - high
     - The patch was regenerated on the new ip/lines.sp with its hunk following a comment line,
       and rf_tap_size became a slip in draw_tap's argument.
     - The faults checks of the CI run. rf_line_decimal reads rl_rf at 0.39-0.42 dB,
       ifbuf_cout_decimal cg_model_7g at -16.9 to -14.9 dB, and rf_tap_size is caught by lvs.
   * - I-2
     - The noise estimate predated the leads and the fill.
     - medium
     - None was needed in the method, which was rerun on the final circuit.
     - ``make noise`` (tt, merged, with the leads and the fill) gives 13.9 dB +/- 1.0 dB SSB at 7
       GHz. The frozen phases read the RF source as 11.41 kT0R against 14.24 kT0R known, 0.96 dB
       low. Without the direct path it is 13.7 dB, and before it was 13.7 +/- 2.0 dB.
   * - I-3
     - The IF node's -3 dB edges moved from 403-895 MHz to 442-842 MHz at tt, inside the 400-900
       MHz channel, because the fill under Cc and the spirals' ends add capacitance at ifn.
     - medium
     - Not handled in the circuit, because Z_IF was held at 200 ohm for the gain (design note 80).
       The datasheet states the edges.
     - ``signoff sim signoff/jeldix.toml ifnode --corner tt`` (merged) and row core_zif of
       ``signoff run signoff/jeldix_core.toml``, 201 ohm at tt and 192.4 ohm worst (ff_hot).
   * - I-4
     - Over the band the model's error runs from -0.84 dB (ss_cold, 6.0 GHz) to +1.13 dB (ss_cold,
       8.5 GHz), against at most 0.25 dB before the leads. The transistors' gain now falls
       0.75-1.75 dB from 6.5 to 8.5 GHz and the model's falls less. Its RF return loss reads up to
       4.8 dB better (ff_hot).
     - medium
     - The model is not refitted, because model_cg_err still holds (0.26-0.47 dB at 7.0 GHz
       against 1 dB). The datasheet states the band error.
     - The sign-off run's model bench against its cg bench at every band point (py/modeltable.py).
   * - I-5
     - CI on edf7443 ran 1816 s, past the 25 minute bound, and red, with the models
       configuration's spec check at 906 s and its faults check at 731 s (design notes 78 and 79).
     - medium
     - The model bench runs its ngspice runs four side by side (5 min 31 s down to 2 min 06 s at
       tt, the same figures). make test runs four pytest workers and make signoff runs both
       configurations side by side (design note 81).
     - ``bash .ci/run`` on clean clones, green in 1365 s on a1a020e and 1206 s on 11622c1, with
       SIGNOFF PASS on both configurations (doc/runs.md).

2.6 The whole macro drawn
~~~~~~~~~~~~~~~~~~~~~~~~~

The findings of drawing the bias block and the buffer and assembling the macro are listed below.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run, and its result
   * - W-1
     - The buffer drawn compact, 225 um wide, put Metal5 at 77 % and TopMetal1 at 81 % under Cout's
       plates, against the kit's maxima of 60 % and 70 %.
     - high
     - The block is 275 um wide and the 2 pF on the switch's gate is an nMOS capacitor, so Metal5
       reads 58.4 % (design note 156).
     - The density check of ``signoff run signoff/jeldix_ifbuf.toml``, passed.
   * - W-2
     - The macro's bounding box is 809.5 x 128 um, 0.1036 mm2, against the plan's goal of 0.1 mm2.
       The buffer's density floor (about 268 um) leaves 3 um for gaps that hold 25 um of tracks.
     - medium
     - Not met: the goal would need a taller macro, a smaller Cout or the bias block folded into
       the gaps' height. The datasheet states the area (design note 162).
     - layout/macro.py's output in ``make macro``, and signoff's figure jeldix_macro.area_um2 =
       1.0362e5.
   * - W-3
     - ifb left the core on its north edge, so the macro could reach it only through a channel
       north of the core, which would raise the macro's height.
     - medium
     - ifb runs on TopMetal2 over Cc's top plates to the core's west edge and over the bias block
       into the buffer's east pin (design note 160).
     - LVS of ``signoff run signoff/jeldix_core.toml`` and of the macro's configuration, passed;
       the core's row core_zif at tt read 202.3 ohm against 201.8 ohm before.
   * - W-4
     - With the buffer extracted, cg at 7 GHz at tt rose by 0.87 dB (7.06 to 7.93 dB) and the IF
       node's peak moved from 618 to 642 MHz, because the kit's post-layout flag takes about
       0.14 pF off the follower's input. With pre_layout=1 on the follower alone cg read 6.90 dB.
     - medium
     - None in the circuit: the rows hold either way, and the extraction with the kit's
       post-layout model is what is signed off. The datasheet states the sensitivity (design note
       161).
     - ``signoff sim`` of cg at 7 GHz, tt, with the buffer schematic, extracted, and extracted with
       pre_layout=1 on the follower (copies of the configuration).
   * - W-5
     - Most slips in ip/lines.sp that should move the model (Lch, the LO line, Lp1, Lp2, R_dc)
       made the model bench's fits refuse or a run stop, which the faults check counts as no
       catch.
     - high
     - rf_line_decimal (lg = 12n), which the model follows, is aimed at cg_model_7g, and a node
       slip in the RF line (rf_line_short) is aimed at rl_rf (design note 159). In the first CI run
       the model fitted to the faulted circuit did not compress by 1 dB within its sweep at ss_hot
       and ss_cold, so the bench refused there; it now extends the model's sweep to +9 dBm while
       the model has not compressed (design note 164).
     - The faults check of CI.
   * - W-6
     - The blocks' layout scripts, run side by side, failed at random in the kit's PCell library,
       which writes and deletes one fixed file in the temporary folder on import.
     - medium
     - Each block's script gets its own TMPDIR under build/tmp/ (design note 158).
     - ``make layout``, three runs in a row, and the CI run.
   * - W-7
     - Each ``signoff sim`` runs Magic and netgen on every drawn block before it simulates, about
       25 s with three blocks against 5 s with the core alone.
     - low
     - None: it is the sign-off command's own check. Timings quote ngspice alone beside the wall
       time (design note 163).
     - The timings in doc/runs.md, section 7.
   * - W-8
     - ``bash .ci/run`` on clean clones of 0d2fd1e and fe778b3 took 1763 s and 1689 s wall, past
       the 25 minute bound of this work (aim 15 minutes), against 1206 s before the two blocks
       were drawn.
     - medium
     - Not met. The run is CPU-bound: the model bench at five corners twice (the spec check and the
       fault that must move a model figure), 38 cg runs, five stab runs, and about 1,400 s of CPU
       from the four analog configurations, the macro and the tests. Cutting it needs fewer model
       runs, a lighter stab bench or a coarser time step, each a change of figures (design note
       165).
     - The CI runs in doc/runs.md, section 7: green, SIGNOFF PASS on all five configurations.

