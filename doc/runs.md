# Jeldix review table

One line for each finding of the plan's design review (DR-1 to DR-14, and DR-15 to DR-17, DR-21
and DR-24 of the third round) and for each part of the work on corners, the drawn core, the
model, the faults, the noise estimate, the datasheet and CI time, naming the run or test that
shows it handled and its result.
The first table's figures are from the schematic, as they stood when the whole circuit was first
built (`signoff run signoff/jeldix.toml` at the five corners of the locked file: tt; ss_hot,
ss_cold at 1.08 V, 105 C and -40 C; ff_hot, ff_cold at 1.32 V); where a line has a later figure
on the extracted core, it says so. The later tables say for each figure whether it is from the
schematic or the extracted core.

## First review of the plan (DR-1 to DR-9)

| id | finding | run or test | result |
|---|---|---|---|
| DR-1 | The IF load could not carry the gain | cg at every corner (ss_cold and ss_hot included), with the diagnostic vds2_min_v; `signoff sim ... ifnode --corner tt`; tests/test_benches.py::test_ind_q10_q_and_rdc | Conversion gain 4.81 dB worst (ss_hot, 6.0 GHz), 7.28 dB at 7 GHz tt. Least M2 drain-source voltage over the record at 7 GHz: 0.148 V at ss_cold, 0.176 V at ss_hot, 0.212 V at tt. Z_IF 202.6 ohm at 650 MHz, -3 dB edges 410-916 MHz, Z_IF/(w_IF Lch) 1.10 (tt). ind_q10: Q = 10.00 at 7 GHz for 1 nH and 45 nH, R_dc 1.000 and 45.00 ohm. Handled; the 400 MHz edge is missed by 10 MHz (doc/design-notes.md, IF network). |
| DR-2 | LO leaks to the RF port through M1's triode Cgd | sp at every corner; benches/dr2.sp, `make dr2` (`signoff sim signoff/jeldix.toml dr2 --corner tt --schematic`: four copies of the mixer side by side, the deck setting the line inductance and the tap sizes; it replaces a one-off run whose deck was not kept) | Isolation 30.6 dB worst (ss_cold), 34.4 dB at tt (schematic); 31.0 dB worst (ss_cold) on the extracted core. make dr2 at tt (schematic core, without wire-load estimates): worst over 5.35-7.85 GHz 34.97 dB with the real lines, 32.19 dB lumped (Lg, Ll / 20) with the taps, 23.45 dB lumped without them, 20.85 dB real lines without taps (a 120 ohm line); at 7 GHz 43.02 against 32.53 dB lumped. The lines' phase spread cancels 10.5 dB at 7 GHz but 2.8 dB at the worst point of the band (7.85 GHz). Handled; the cancellation at the band edge is smaller than the plan expected, and the margin there comes from M1's width and the taps. |
| DR-3 | The stability kick missed the risky state | stab at every corner (four side-by-side copies: no kick, kick at joint 1, 2, 3; DC bias and LO on); tests/test_ifpower.py case offgrid_above_if; tests/test_ringdown.py | ring_decay_db 55.4 dB worst (ss_cold), ring_late_db 91.0 dB worst (ff_cold), ring_trend_db 0 (quiet at both late windows) at every corner. ifpower refuses an off-grid tone 6 dB above the IF; ringdown's cases pass. Handled. |
| DR-4 | The reference can't be cut by an nMOS switch | wake and pd at every corner; every bench prints iref_pin_v against iref_compliance_v and exits non-zero above it | Transmission gate plus pull-down in ip/bias.sp. Pin at 0.597 V against 0.685 V compliance at ss_cold, 0.635 V against 0.745 V at ss_hot, 0.544 V against 1.035 V at ff_hot; 49.5-51.4 uA delivered. Sleep current into iref 0.057 uA at ff_hot. Handled. |
| DR-5 | Current signs let pd and p_supply pass falsely | tests/test_benches.py::test_pd_known_answer (tests/cases/pd_resistor.sp at ff_hot); tests/test_ifpower.py case supply_sign | 47 kohm at 1.32 V reads 28.09 uA (1.32 V / 47 kohm = 28.09 uA). pd exits with no figure if either pin's delivered current is under -0.1 uA; ifpower refuses negative delivered power. i_pd 0.63 uA worst (ff_hot). Handled. |
| DR-6 | Wake-up judged against an unchecked "settled" | wake at every corner (settled = the .op with en high; the last 200 ns within 0.2 %); tests/test_benches.py::test_wake_refuses_a_starved_bias (tests/cases/wake_starved.sp); py/runlog.py on every bench's log; tests/test_runlog.py | t_wake 376 ns worst (ss_cold), 301 ns at tt. The starved-bias run prints no figure. A log showing the transient fallback voids the run. Handled. |
| DR-7 | The device model left out RF losses | ip/cell.sp read: both devices sg13_lv_nmos with rfmode=1, 2 um fingers; cg and sp run on it; the extracted core's netlist read (build/signoff/jeldix/netlists/jeldix_core.spice, from `signoff run signoff/jeldix.toml`) | Schematic: rfmode=1 on M1 and M2. Extracted: all 120 fingers of the six RF devices (M1 and M2 of three cells, 20 fingers each, w=2u l=0.13u) carry rfmode=1; the four switch and inverter nMOS do not, as in the schematic. Handled. |
| DR-8 | The buffer's gain fights the power row | `signoff sim signoff/jeldix.toml ifbuf --corner tt` | -2.52 dB from the buffer gate, -2.93 dB from ifn through Cc, 7.25 mA, gm 101.9 mS at tt. The other corners were run once on a scratch copy while the buffer was designed (-2.27 to -2.84 dB from the gate, 6.2-8.2 mA), not by this bench in CI. p_supply 14.5 mW worst at tt. Handled. |
| DR-9 | CI time | one cg run: `signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0 -j 1`; the whole CI: `bash .ci/run` on a clean clone | One cg run: 22.1 s wall (18.3 s in an earlier run), under 25 s, with reltol 1e-3, steps up to 5 ps and only the IF, supply and diagnostic nodes saved (doc/design-notes.md, item 20). Whole CI: 373 s wall. Handled. |

## Second review of the plan

| case | where | run or test | result |
|---|---|---|---|
| 1. The stability figure can pass a circuit that is oscillating: one run kicking all three joints mostly excites the damped in-phase response; a weak mode in which the cells oppose each other can grow slowly and still read over 20 dB from 0.2-1.2 ns to 4-5 ns, and the cg record ends at 30 ns. | stab (ring_decay_db) | benches/stab.sp kicks one joint a copy and takes the worst over the three kicks and both states; the run lasts to 15.5 ns after the kick; two rows of the project's own configuration: stab_late (ring_late_db, 14-15 ns against 0.2-1.2 ns, at least 40 dB) and stab_trend (ring_trend_db, 4-5 ns against 14-15 ns, at least 0 dB, under an 80 dB floor); tests/cases/ringdown/growing_opposed.json | The case held for the plan: its synthetic form (a fast in-phase response plus a 3 % opposed mode growing with a 10 ns time constant) reads 21.0 dB on the locked figure, which would pass, and -9.5 dB trend and 11.5 dB late, which fail the new rows. On the design: ring_late_db 91.0 dB worst, ring_trend_db 0 dB at every corner. Fixed. |

## Design review, second round: the drawn core and the model (DR-10 to DR-14)

| id | finding | run or test | result |
|---|---|---|---|
| DR-10 | A core configuration whose bench lists an undrawn cell can never pass | signoff/jeldix_core.toml lists only jeldix_core (schematic ip/core.sp with its cell ip/cell.sp, layout build/gds/jeldix_core.gds); its row's bench, benches/ifnode.sp, .includes ip/lines.sp, ip/bias.sp and ip/ifbuf.sp as plain subcircuits (in signoff/jeldix.toml, where those blocks are cells, the tool supplies its own copies); `signoff run signoff/jeldix_core.toml` | SIGNOFF PASS: core_zif (IF node impedance at 650 MHz, at least 180 ohm) met after extraction at each of its corners (signoff's netlist column: layout): 200 ohm at tt, 210 ohm at ss_cold, 189 ohm at ff_hot. Handled. |
| DR-11 | Cc breaks the kit's DRC, and the capacitors crowd the core | Cc as four equal 5.0 pF cap_cmim units (57.7 um square), in ip/core.sp (XCc1-4) and the layout alike; every other MIM is under 5625 um2 (Ct, 3329 um2, the largest); `signoff run signoff/jeldix_core.toml` (drc, lvs); `signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0` after the change | DRC: no violation in the kit's KLayout deck (density and antenna rules not run). LVS: 34 devices and 32 ports match, the four Cc units unit for unit. core_area 56,703 um2 (443 x 128 um) against the plan's 60,000. cg at tt, 7 GHz: 7.29 dB on the schematic with the four units (7.28 dB before); 7.15 dB on the extracted core (signoff run). Two units (10 pF) gave 7.10 dB on the schematic; the 20 pF fit the area, so 20 pF stays. Handled. |
| DR-12 | Circuit faults planted in the drawn core change nothing | The two circuit faults are slips in blocks that stay schematic: tests/faults/rf_line_decimal.patch (ip/lines.sp) and tests/faults/ifbuf_cout_decimal.patch (ip/ifbuf.sp); the slip inside the core is the layout fault (rf_tap_size, a patch to layout/core.py rebuilt by make layout). The model bench (py/modelbench.py) takes every core figure from block benches that simulate the extracted core: its `cell` lists jeldix_core, whose layout key makes signoff give the extracted netlist (the bench's header note: "Configured netlists"). `signoff run signoff/jeldix.toml` (faults check) and `signoff run signoff/jeldix_core.toml` | Each [[fault]] caught in its configuration's faults check (figures in the lines below). Handled. |
| DR-13 | model_cg_err cannot catch a circuit fault | Row cg_model_7g of the project's own (model.cg_model_db >= -3 dB at every corner) and the fault ifbuf_cout_decimal aimed at it; the patched copy's model bench run alone at ss_hot, the corner where the buffer's transfer loses least under the fault: `signoff sim signoff/jeldix.toml model --corner ss_hot --samples 0` on a copy with the patch applied | On the patched copy: the model's cg at 7 GHz -15.36 dB against the transistors' -15.58 dB: model_cg_err stays met (0.21 dB) while cg_model_7g fails by 12 dB, as the finding predicts; the model's fit followed the fault (its buffer output capacitor fitted at 0.33 pF, against 35.0 pF on the clean design at ss_hot in the sign-off run). Caught by the faults check of the sign-off run. Handled. |
| DR-14 | Crossings in signoff/, and CI time after extraction | The crossings' corners live in tests/crossings/crossings.toml (outside signoff/, run by make crossings only; it includes signoff/jeldix.toml, so it adds corners and no rows). Timings at tt on the extracted core, right after the first extraction: `time signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0` and `... stab --corner tt --samples 0`. Faults: the layout fault is aimed at lvs. | One extracted cg run: 22.1 s wall with steps up to 5 ps, 25.5 s with the 2.5 ps steps now used (doc/design-notes.md, item 31); one extracted stab run: 135 s wall (two transients of four copies, each core with its 120 RF fingers). `signoff run signoff/jeldix.toml`: 301 s (all rows, 5 corners, 8 mismatch samples, on this machine's 8 cores); `signoff run signoff/jeldix_core.toml`: 19 s with its fault. CI's wall time: below. Nothing had to be brought back under 30 minutes; no row was dropped. |

## Corners, mismatch and the drawn core

| part | run or test | result |
|---|---|---|
| Crossings | `make crossings` (doc/crossings.md, generated by py/crossings.py with every figure and its command; tests/test_crossings.py): cg at 6.0, 7.0 and 8.5 GHz, sp, pd, wake and stab at (a) ff_hot at 1.08 V (`--at vdd=1.08` on the locked corner) and (b) ss with res and cap bcs, ff with res and cap wcs, at -40 C and 105 C (tests/crossings/crossings.toml) | Run first on the schematic core (before drawing), then again on the extracted core; doc/crossings.md holds the extracted runs. No block stopped working and no row was missed, so no crossing became a row or a corner. Worst, extracted: cg_band 4.78 dB (ss_bcs_hot, 6.0 GHz), rl_rf 13.4 dB and iso_lo_rf 30.4 dB (ff_wcs_cold), i_pd 0.63 uA and t_wake 355 ns (ff_wcs_hot), stab_ring 61.8 dB (ss_bcs_cold), stab_late 94.5 dB (ff_hot at 1.08 V). `crossings` is off signoff/pending. |
| Mismatch where matching matters | Row iso_lo_rf_mismatch (own, signoff/jeldix.toml): LO-to-RF isolation over the 8 fixed-seed samples at tt; benches/rest.sp (the cells' rest currents), `make mismatch` | iso_lo_rf_mismatch 34.5 dB worst (sample 2), extracted core, signoff run. Replica spread, stated in ip/bias.sp's header: the sigma of the mean cell current over 8 samples is 3.96 % on the schematic core and 3.60 % on the extracted core (`signoff sim signoff/jeldix.toml rest --corner tt --samples 8`); cg at 7 GHz over the 8 samples 6.75-7.51 dB, sigma 0.31 dB (extracted; cg_7g_mismatch of the signoff run). |
| The core drawn | layout/core.py (`make layout`: build/gds/jeldix_cell.gds and jeldix_core.gds, never committed); `signoff run signoff/jeldix_core.toml` | The cell drawn once (18.8 x 14.8 um, M1 south and M2 north, a ptap ring) and placed three times at a 46 um pitch in one orientation; each cell with the same vss strap on both sides, the same RF tap under it and LO tap beside it, the same wiring to its pins; RF pins on the south edge, LO, joint and drain-line pins on the north edge, bias pins on the west. The cells sit near the LO edge, so the joint's runs to d1_k and s2_k are about 30 um (doc/design-notes.md, item 32). DRC clean, LVS match, 661 fF of extracted wiring, core_area 56,703 um2. |
| rfmode=1 survives extraction | the extracted netlist read (DR-7 line) | All 120 RF fingers carry rfmode=1. |
| Rows on the extracted core | `signoff run signoff/jeldix.toml` with jeldix_core's layout key (every row simulates the extracted core; the core lost its estimated wire loads) | cg_band 4.51 dB (ss_hot, 6.0 GHz), rl_rf 13.7 dB (ss_cold), iso_lo_rf 31.0 dB (ss_cold): met after extraction at every corner; every other row still met (README's table). signoff's own table labels them "met on the schematic" because the lines, bias and buffer, which stay schematic by design, have no layout. `layout` is off signoff/pending. |
| The drawn core's picture | layout/plot.py (`make layout-png`) | doc/core.png, the layers in the kit's colours, the three cells visible. |
| Planted layout fault | [[fault]] rf_tap_size in signoff/jeldix_core.toml: tests/faults/rf_tap_size.patch (its first lines say it is a deliberate test bug) draws the RF taps at the LO tap's 15 um; build = "make layout"; fails = "lvs" | Caught by lvs: "XCg1 is cap_cmim area=196 in the schematic and area=225 in the layout" (and XCg2, XCg3). The two circuit faults stay pending with the model's work. |
| DR-2 deck kept | benches/dr2.sp, `make dr2` | Figures in the DR-2 line above; doc/design-notes.md quotes the deck instead of the lost run. |
| LO at the IF output | cg prints lo_ifout_dbm (py/ifpower.py; known-tone cases if_10mv, lo_leak_half, lo_leak_above_if in tests/cases/ifpower/) | Worst over the band and the five corners of the signoff run: -15.5 dBm (ff_cold, RF 6.0 GHz), IF -22.3 dBm there; quoted in the README. No row was traded for it. |
| README's table | README.md, Results | Each row says schematic or extracted, and names the run (`signoff run signoff/jeldix.toml`). |

## The model, the circuit faults, the noise estimate and the datasheet

| part | run or test | result |
|---|---|---|
| The model | model/jeldix.va (one module, the top level's pins; ddt sections and tanh only: no cross, timer, transition, idtmod or absdelay, read in the file), built by `make model` (OpenVAF) before `signoff run`; bench `model` (py/modelbench.py, cell = the core, lines, bias and buffer); `signoff run signoff/jeldix.toml` | Parameters from block benches at each corner, the core's on the extracted core (DR-12 line); never from the cg run it is compared with. model_cg_err 0.09-0.28 dB over the five corners (worst ff_hot: model 6.65 dB, transistors 6.37 dB), limit 1 dB: met; ip1db_model -9.2 dBm worst (ss_cold), stretch aim -15 dBm: met. The model bench takes 8 extracted transients a corner (doc/design-notes.md, item 48 for its first timings). `model` and model_cg_err are off signoff/pending. |
| The fit is product code | tests/test_modelfit.py (27 tests; tests/cases/model/): fits on synthetic data recover the parameters that made them (a port's R and C, the second-order section from three points in either order, the conversion current's limit, the IF node, the buffer's gain and output, its swing limit, the 1 dB point of a known curve, known tones read from a waveform); a poor fit, garbage, broken .ac files, a garbled waveform, a missing column and a deck without the top level's include fail | Pass in `make test`. |
| Fault in a circuit, on a locked row | [[fault]] rf_line_decimal (tests/faults/rf_line_decimal.patch: ip/lines.sp, lg=12n for 1.2n), fails = "spec:rl_rf"; `signoff sim signoff/jeldix.toml sp --corner C` on a patched copy at the five corners | rl_rf 0.42-0.46 dB under the fault against 13.7-15.6 dB clean (limit 8 dB). Caught in the faults check of the sign-off run. |
| Fault in a circuit, moving a model figure | [[fault]] ifbuf_cout_decimal (tests/faults/ifbuf_cout_decimal.patch: ip/ifbuf.sp, Cout 0.3 pF for 30 pF), fails = "spec:cg_model_7g" (DR-13 line) | The model follows the fault and cg_model_7g fails (DR-13 line). Caught in the faults check of the sign-off run. With the layout fault rf_tap_size, all three planted faults are in place; the IP has no logic, so no logic fault applies. `faults` is off signoff/pending. |
| Noise-figure estimate | tests/cases/rppd_noise.sp (tests/test_benches.py): one rppd against 4kTR; `make noise` (benches/noise.sp, py/noise.py with tests/test_noise.py) | rppd: within 1e-5 of 4kT Re(Z) at 1 MHz and 650 MHz. NF 11.6 dB single sideband at 7 GHz, tt, labelled "estimate from .noise" in the README and the datasheet (method and what it leaves out there); 16 and 32 frozen phases agree. No row. `noise` is off signoff/pending. |
| Datasheet | doc/datasheet.md; `make datasheet` (in make check) redraws doc/cg_band.png (py/plot_cg.py), doc/sp_band.png, doc/wake.png and doc/model_band.png (py/plot_datasheet.py, tests/test_plot_datasheet.py) from the sign-off run, and writes the table of every row at each corner into the README and the datasheet (py/rowtable.py, tests/test_rowtable.py) | The README's table and the datasheet's are one generated table from one run, so they agree. Each plot's caption names its run and says extracted core or model. `datasheet` is off signoff/pending, which is now empty. |

## CI time, the merged extraction, the model held off its fit points, feedthrough and noise

Figures from the extracted core. "The sign-off run" here is `signoff run signoff/jeldix.toml` on
the merged extraction (SIGNOFF PASS, 662 s), whose values the README's and the datasheet's tables
hold.

| part or finding | run or test | result |
|---|---|---|
| 1. The merged extraction | py/mergefingers.py with tests/test_mergefingers.py (tests/cases/merge/: a made-up extraction whose known result is worked by hand; fingers on another drain net, length, width, model or flag stay apart; the source pick the same with the fingers in reverse order; ten garbled netlists and a missing one refused; the core as built has six 20-finger RF devices and every one of Magic's 162 wiring capacitors); `make extracted` (signoff extract on signoff/jeldix_core.toml, then the merge; in make check before the tests and every signoff run, never committed); signoff/jeldix.toml names build/merged/jeldix_core.spice as jeldix_core's `extracted` | 120 fingers into 6 devices (w=40u ng=20 rfmode=1 pre_layout=0). The sign-off run accepted it and passed every row (README's table). The layout fault rf_tap_size, in signoff/jeldix_core.toml, which keeps Magic's own netlist, is still caught by lvs (`signoff run signoff/jeldix_core.toml`: faults 1 of 1). |
| 2. CI time | the sign-off run's folders (each run's start and end) and `bash .ci/run` on a clean clone (.ci/run now prints each configuration's check times); the table below | The sign-off run: 662 s (spec 348 s, faults 314 s), against a spec check of 5532 s and a faults check of 3411 s in the CI run of 88e585d (finger by finger); every row, corner, mismatch sample and fault kept; no limit or solver setting changed. Two cuts in the model bench's own sweep (item 55 of doc/design-notes.md) have their before/after there. CI on a clean clone: 718 s wall (below), under the 25 minute bound and the 20 minute aim. The faults check still reruns the whole model bench (no shorter bench was needed). |
| DR-15, the model held off its fit points | py/modelbench.py and py/modelfit.py (conversion fitted by least squares at 6.0, 6.5, 8.0 and 8.5 GHz, bound 0.1 dB; compression at 6.5 GHz; the LO's figures interpolated to 7.0 GHz); tests/test_modelfit.py (67 tests and one listed miss: known parameters recovered from synthetic points; a point moved by 0.5 or 1 dB fails the bound; three points, a 7.0 GHz point, NaN or garbled records refused); the sign-off run's model bench; py/modeltable.py (tests/test_modeltable.py) writes the datasheet's model table | model_cg_err 0.12-0.27 dB at the five corners with 7.0 GHz outside the fit (worst ff_hot: model 6.46 dB, transistors 6.19 dB); at 7.5 GHz, also outside it, 0.02-0.24 dB; at the fitted points at most 0.25 dB; the model always reads high. Fit residuals 0.005-0.028 dB. The datasheet states the band error at the unfitted points. Handled. |
| DR-16, RF-to-IF feedthrough | `make feedthrough` (outside CI; the cg deck with the RF at 650 MHz, -30 dBm, LO 6.35 GHz, 4 dBm, at the five corners; py/feedthrough.py with tests/test_feedthrough.py; every run recorded with its command and exit status in doc/feedthrough.md, generated) | +8.10 dB at tt, +6.66 (ss_hot) to +8.84 dB (ss_cold): above the conversion gain. Stated in the datasheet and the README; the model lists it under what it leaves out. No RF high-pass was added (beyond the specification). Handled by statement. |
| DR-17, the noise estimate calibrated | `make noise` (outside CI): the RF source's signal, image and direct power gains from transients (the direct one from the feedthrough bench at tt), the calibration line, the left-out list; tests/test_noise.py (known calibration arithmetic to 1e-3 dB; six deliberate slips each caught; missing, garbled or mismatched runs refused) | 13.7 dB SSB +/- 2.0 dB at 7 GHz, tt, merged: the frozen phases read the RF source as 10.30 kT0R against 16.34 kT0R known (signal 5.09 + image 4.79 + direct 6.46), 2.0 dB low, quoted as the uncertainty; 13.5 dB without the direct path. On the finger-by-finger netlist the same method gives 11.9 +/- 2.2 dB (9.75 against 16.21 kT0R), the earlier 11.6 dB without the direct path. Upstream sources listed as left out. Handled. |
| DR-21, fingers against merged | `make dr21` (cg at 6.0, 7.0, 8.5 GHz and sp at tt on both netlists, py/dr21.py with tests/test_dr21.py); the stab bench at tt on each; benches/fingers.sp (`signoff sim signoff/jeldix.toml fingers --corner tt`; its reading checked on two known series R-C, tests/cases/fingers_rc.sp) | cg 6.47 / 7.15 / 7.61 dB finger by finger against 6.73 / 7.07 / 7.36 dB merged; rl_rf 15.58 against 16.10 dB; iso_lo_rf 35.02 against 38.83 dB; ring_decay 65.4 against 61.4 dB; M1's gate at rest, 7 GHz: 86.6 fF and 6.0 ohm against 63.6 fF and 43.5 ohm. No row flips. The table is in doc/design-notes.md (item 50) and the datasheet; the rows are now signed off on the merged netlist, the drawn device. Handled. |
| DR-24, the model table's header | py/modeltable.py writes the datasheet's model table with its header, between markers, from the sign-off run (`make datasheet`, in make check) | The table has its header row; its figures come from the same run as the row table. Handled. |
| Own rows | signoff/pending | Empty: no figure is unmet. |

Bench and CI times on this machine's 8 cores, before (finger by finger, from the CI run of 88e585d
and from runs side by side at tt) and after (merged):

| what | finger by finger | merged |
|---|---|---|
| one cg run at tt, 7.0 GHz (side by side, `make dr21`) | 120 s | 16 s |
| one cg run at tt, 8.5 GHz (side by side) | 162 s | 27 s |
| one stab run at tt (`signoff sim ... stab --corner tt`) | 911 s | 85 s |
| one model bench at tt | up to 29 min in CI | 140-169 s in the sign-off run |
| the sign-off run's spec check (38 cg, 5 stab, 5 model, sp, pd, wake) | 5532 s | 348 s |
| the sign-off run's faults check (sp and the model bench at 5 corners) | 3411 s | 314 s |
| `bash .ci/run` on a clean clone, wall | 9130 s | 718 s |

CI after the change: `bash .ci/run` in a clean clone of 55cd0a0 with a read-only copy of shared/
beside it and an empty HOME, on this machine's 8 cores: green, 718 s wall as .ci/run printed it
(tests 43 s, 236 passed and the one listed miss; signoff/jeldix.toml spec 345 s and faults 289 s,
SIGNOFF PASS; signoff/jeldix_core.toml drc 11 s, lvs 7 s, pex 7 s, spec 9 s, faults 8 s, SIGNOFF
PASS; pending printed empty). The README's and the datasheet's tables and the four datasheet
plots that it regenerated are identical to the committed ones. Against the aim of 20 minutes and
the bound of 25: met. Every row, corner, mismatch sample and fault is kept; no limit was eased
and no solver setting changed.
After the posts' shared reading of a cg run (py/ifpower.py read_run, dbd3962; cg and ft at tt
read the same to the last digit before and after), `bash .ci/run` the same way on a clean clone of
dbd3962: green, 729 s wall (jeldix spec 347 s, faults 283 s; jeldix_core as above), SIGNOFF PASS
on both, pending empty, regenerated tables and plots identical to the committed ones.

## Integration of the drawn core (DR-18 to DR-23)

Figures from the extracted core, filled and merged, with the budgeted leads (ip/leads.sp) and the
spirals' capacitance in place, on the final circuit (Lp1 2 nH, Lp2 0.5 nH, Lch 35 nH, RF taps
0.22 pF, LO taps 0.18 pF) unless a line says otherwise.

| finding | run or test | result |
|---|---|---|
| DR-18, one vss pin | `make ground` (outside CI): the sp measurement with every vss pin behind its own lead of 0-1600 pH + 2 ohm at the five corners (benches/ground.sp, py/ground.py with tests/test_ground.py; the pin count read from the GDS by py/gdspins.py with tests/test_gdspins.py), before and after the ground was drawn | Before (the layout of 7441f5d, one Metal2 vss pin): worst iso_lo_rf 34.52 dB on the ideal ground, 24.02 dB behind 100 pH + 2 ohm, 18.63 dB (ss_hot) behind 200 pH + 2 ohm; largest lead that holds both rows 150 pH + 2 ohm. After (19 vss pins, 18 on TopMetal2 beside rf, lo, rft and lot, in every cell window on both long edges and at the east corners, tied by a TopMetal1/TopMetal2 mesh to the taps, terminations, cell straps and substrate ring): 29.59 dB ideal, 29.86 dB behind 100 pH, 30.32 dB behind 200 pH, 26.14 dB (tt) behind 1600 pH + 2 ohm a pin; rl_rf at least 14.84 dB throughout; both rows hold up to the largest lead run. The mesh's own impedance and the leads' mutual inductance are not simulated (capacitance-only extraction). The aim (20 dB behind 200 pH + 2 ohm) is met. Handled. |
| DR-19, density and fill | `signoff run signoff/jeldix_core.toml` with `density = true` (the kit's density deck); layout/fill.py (the kit's filler in make layout, keep-outs over the cells, RF, LO and joint runs and taps); `make extracted` (the fill drawn as floating metal and folded, py/foldfloat.py with tests/test_foldfloat.py); `make dr19` (filled against unfilled at tt) | Density: every rule met (Activ 44.1 %, GatPoly 20.6 %, Metal1-4 36.1-46.7 %, Metal5 49.5 %, TopMetal1 55.3 %, TopMetal2 36.1 %; before, on the earlier layout, DR-19's seven failed rules: Activ 10.7 %, GatPoly 0.13 %, Metal1-4 1.2-10.8 %, TopMetal2 5.7 %; the present layout unfilled: Activ 10.3 %, Metal3 1.7 %, Metal4 2.2 %, TopMetal2 9.1 %). The extraction holds the fill's capacitance (8,543 floating nets folded). At tt, unfilled against filled: cg 7.33 / 7.38 / 6.28 against 6.98 / 7.03 / 5.99 dB at 6.0 / 7.0 / 8.5 GHz, rl_rf 21.17 against 18.69 dB, iso_lo_rf 34.04 against 33.95 dB; the IF node and the line taps were retuned with the fill in (design notes, items 74 and 75). Handled. |
| DR-20, pins, leads and LEF | layout/core.py (pins per cell window); py/pintable.py with tests/test_pintable.py (the datasheet's pin table, `make datasheet`); ip/leads.sp in ip/jeldix.sp, so every bench and row runs with the leads; ind_q10's end capacitance (ip/lines.sp, from the spiral's modified-Wheeler size and the kit's TopMetal2 capacitance rules); layout/lef.py and signoff's lef check | Each cell's window holds vss, lo_k, g2_k, dl_k, s2_k, d1_k (north) and vss, g1_k (south); each feedback inductor's ends are neighbours, 5.2 um apart. Lead budget 0.15 nH and 15 fF a pin (0.10 nH and 10 fF on the bias pins); every row of the sign-off run below carries it. The LEF (CLASS BLOCK, 461.1 x 128 um, its 32 pins with vss on its 19 ports, each on its own metal, obstructions over the rest) passes signoff's lef check (3 of 3). The floorplan estimate of the north-edge runs (250-560 um) exceeds the budget: the datasheet states the budget as a condition on the macro's assembly, which is not drawn yet. Handled for the core; the assembly's runs stay to be drawn. |
| DR-22, Lp2 retuned | `make lp2` (outside CI): Lp2 0.5-2 nH on the extracted core with the leads, tt and ss_hot over the band (py/lp2sweep.py with tests/test_lp2sweep.py); all 7 runs (84 points) exited 0 | The band's weakest point (ss_hot, 8.5 GHz) reads 3.17 / 2.64 / 2.04 / 1.37 / 0.71 / 0.20 / -0.14 dB for Lp2 = 0.5 / 0.75 / 1.0 / 1.25 / 1.5 / 1.75 / 2.0 nH: 0.5 nH kept (it was 1 nH). Lp1 came down from 3 to 2 nH (design notes, item 73). The gain still rises at the sweep's lower end; a smaller Lp2 was not run. Handled. |
| DR-23, cell 1's parasitics | py/coupling.py with tests/test_coupling.py on build/folded/jeldix_core.spice (each cell's gate couplings) | g2_k to the drain line 3.522 / 3.526 / 3.516 fF (spread 0.3 %; before 4.57 / 3.30 / 3.30 fF); g1_k to ifn 0.006 / 0.002 / 0.002 fF (before 0.516 / 0.002 / 0.002 fF); every tabled coupling of the three cells within 0.7 % (bound 10 %): ifn now reaches the drain line without passing cell 1's gate columns. Handled. |
| The planted faults | signoff's faults checks | rf_line_decimal (rl_rf 0.39-0.42 dB at the five corners in the faults check of the CI run below; 0.40 dB on a patched copy at tt against 18.69 dB clean) and ifbuf_cout_decimal (cg_model_7g -16.9 to -14.9 dB) in signoff/jeldix.toml; rf_tap_size, now a slip in draw_tap's argument, caught by lvs in signoff/jeldix_core.toml. |
| The noise estimate after integration | `make noise` (tt, merged, with the leads and the fill) | 13.9 dB +/- 1.0 dB SSB at 7 GHz (build/noise/noise.txt): the frozen phases read the RF source as 11.41 kT0R against 14.24 kT0R known (signal 5.04 + image 4.62 + direct 4.58), 0.96 dB low; 13.7 dB without the direct path. Before: 13.7 +/- 2.0 dB. |
| Found on the way: IF bandwidth | `signoff sim signoff/jeldix.toml ifnode --corner tt` (merged); row core_zif in `signoff run signoff/jeldix_core.toml` | The IF node's -3 dB edges moved from 403-895 MHz to 442-842 MHz at tt: the fill under Cc and the spirals' ends add capacitance at ifn, and Z_IF was held at 200 ohm (201 ohm at tt, core_zif 192.4 ohm worst, ff_hot) for the gain (design notes, item 80). Stated in the datasheet; not handled in the circuit. |
| Found on the way: the model's band | the sign-off run's model bench against its cg bench at every band point | The model's cg at 7.0 GHz stays within 0.26-0.47 dB of the transistors' (the row, limit 1 dB), now below them; over the band its error runs from -0.84 dB (ss_cold, 6.0 GHz) to +1.13 dB (ss_cold, 8.5 GHz), against at most 0.25 dB before the leads: the transistors' gain now falls 0.75-1.75 dB from 6.5 to 8.5 GHz and the model's falls less. Its RF return loss reads up to 4.8 dB better than the transistors' (ff_hot). Stated in the datasheet; the model is not refitted. |
| CI time | `bash .ci/run` on a clean clone (below) | Before (edf7443, the CI run on record): 1816 s wall, past the 25 minute bound, and red: the models configuration's spec check 906 s, its faults check 731 s, rf_line_decimal's patch no longer applying (design notes, items 78 and 79). The model bench now runs its ngspice runs four side by side (5 min 31 s to 2 min 06 s at tt, the same figures). `bash .ci/run` on a clean clone of 04a2a06 with a read-only shared/ beside it and an empty HOME: 1252 s wall; jeldix spec 736 s, faults 289 s, SIGNOFF PASS; jeldix_core drc 27 s (density judged), lvs 17 s, pex 16 s, lef 2 s, spec 22 s, faults 26 s, SIGNOFF PASS; it then stopped in make datasheet, as that commit's datasheet did not yet hold the pin table's markers. The same on 535c404 (the docs in): green, 1457 s (spec 877 s, faults 352 s), 43 s inside the bound; the tests (106 s) and the core's configuration then ran alone, so make test now runs four pytest workers and make signoff both configurations side by side (design notes, item 81). Final run below the table. |

CI after the integration: `bash .ci/run` in a clean clone of a1a020e with a read-only copy of
shared/ beside it and an empty HOME, on this machine's 8 cores: green, 1365 s wall as .ci/run
printed it (tests with four workers; signoff/jeldix.toml spec 898 s and faults 353 s, SIGNOFF
PASS; signoff/jeldix_core.toml, run beside it, drc 49 s with the density rules, lvs 23 s, pex
22 s, lef 3 s, spec 34 s, faults 43 s, SIGNOFF PASS; pending printed empty). The README's and the
datasheet's tables, the pin table and the plots that it regenerated are identical to the committed
ones. Against the bound of 25 minutes: met, by 135 s. The models configuration's spec check read
736, 877 and 898 s in the three CI runs on the same circuit: the benches fill the eight cores,
and one stab run, 250 s alone, takes 400-580 s among them. Every row, corner, mismatch sample and
fault is kept; no limit was eased and no solver setting changed. The same on 11622c1 (a comment
in ip/lines.sp rewrapped): green, 1206 s wall (spec 804 s, faults 295 s; jeldix_core drc 38 s,
lvs 22 s, pex 20 s, lef 3 s, spec 35 s, faults 40 s), SIGNOFF PASS on both, regenerated tables and
plots identical to the committed ones.

## Times

Schematic, before the core was drawn:
- One cg run at tt: 22.1 s wall (`signoff sim ... cg --corner tt --at frf=7e9 --samples 0 -j 1`).
- One stab run at tt (two transients of four copies): 124 s wall.
- `signoff run signoff/jeldix.toml`: 245 s for its spec check alone, 326 s within CI (all benches,
  5 corners, 8 mismatch samples), on this machine's cores.
- Whole CI (`bash .ci/run` in a clean clone, empty HOME): 373 s wall as .ci/run printed it
  (tests 33 s, the spec check 326 s), against the 30 minute aim.

Extracted core (DR-14):
- One cg run at tt: 22.1 s wall right after the first extraction, 25.5 s with steps up to 2.5 ps;
  one stab run at tt: 135 s wall (`time signoff sim signoff/jeldix.toml cg|stab --corner tt`).
- `signoff run signoff/jeldix.toml`: 301 s; `signoff run signoff/jeldix_core.toml`: 19 s with its
  fault.
- Whole CI (`bash .ci/run` in a clean clone with a read-only copy of shared/ beside it, empty HOME):
  359 s wall on the commit before the cells moved north; 364 s on the final circuit and layout
  (tests 23 s, the models spec check 313 s; SIGNOFF OPEN for jeldix, on model_cg_err alone, and
  SIGNOFF PASS for jeldix_core, with figures equal to the README's), against the 30 minute aim.

With the model, the circuit faults and the datasheet (this machine ran four to seven times slower
than in the runs above: doc/design-notes.md, item 49):
- One extracted cg run at tt: 171 s wall beside two other ngspice runs (25.5 s before).
- `signoff run signoff/jeldix.toml` started on commit 58fa70f (the circuit, benches and rows of
  the final commit; later commits add patience = 3, docs and the row table's reading of the
  core's area): 73 min 25 s wall; its spec check 2726 s (all rows, 5
  corners, 8 mismatch samples, the model bench at 5 corners), its faults check 1678 s (the model
  bench again at 5 corners under ifbuf_cout_decimal, sp under rf_line_decimal). SIGNOFF PASS.
- Whole CI (`bash .ci/run` in a clean clone of commit 41ef5a5 with a read-only copy of shared/
  beside it, empty HOME): green, 4353 s (73 min) wall as .ci/run printed it (tests 44 s, the
  models configuration 2660 s spec and 1613 s faults, SIGNOFF PASS for both configurations, the
  regenerated README table, datasheet table and plots equal to the committed ones), against the
  30 minute aim: the aim is
  missed on this machine. Nothing was dropped to meet it: every row, the model bench and both
  circuit faults stay in CI.

