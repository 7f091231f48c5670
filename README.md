# Jeldix

Jeldix is a wideband receive down-conversion mixer, a hard macro for an automotive ultra-wideband
ranging chip (digital key, in-cabin presence) on IHP SG13G2. It converts RF from 6.0 to 8.5 GHz,
with a 4 dBm LO 650 MHz below it from a 50 ohm source, to a 650 MHz IF into 50 ohm, from one
1.08-1.32 V supply over -40 to 105 C, and it sleeps between ranging bursts (enable low: under
1 uA). The core is a three-cell distributed cascode drain mixer with inductive positive feedback
at each cell (Kim, "A Wideband and Low-Power Distributed Cascode Mixer Using Inductive Feedback",
Sensors 2022, sections 2.1-2.4), fed by a replica gate bias, with an IF network and a source-
follower IF buffer.

Every block is hand-written transistor-level SPICE on the kit's devices. The core (the three cells,
DC blocks, line taps and terminations, bias feeds, IF network and enable switches), the bias block
and the IF buffer are each drawn by a klayout.db script (layout/core.py, layout/bias.py,
layout/ifbuf.py), with their own fill (the kit's filler, layout/fill.py) and LEF abstract
(layout/lef.py); each is clean in the kit's DRC with the density rules and in LVS, and signed off
alone. layout/macro.py places the three into one macro, jeldix_macro (809.5 x 128 um), signed off
on its own extraction. Every locked row is simulated on the three blocks' extracted netlists, with
the fill's capacitance folded in (py/foldfloat.py) and each transistor's extracted fingers merged
back into the drawn device (py/mergefingers.py), and with a budgeted lead on every core pin
(ip/leads.sp). The inductors (jeldix_lines, each with its own capacitance to the substrate) stay
off the macro, as the specification has them. A Verilog-A model (model/jeldix.va), fitted at each
corner from block benches on the extracted blocks, budgets the receiver and is held to the
transistors. The datasheet is doc/datasheet.md; the xschem symbol of jeldix is ip/jeldix.sym.

## Block diagram

```
 rf --[Crf]-- Lg/2 -- g1_1 --Lg-- g1_2 --Lg-- g1_3 -- Lg/2 --[Rt+Ct]-- vgg1 feed    RF gate line
 lo --[Clo]-- Ll/2 -- lo_1 --Ll-- lo_2 --Ll-- lo_3 -- Ll/2 --[Rt+Ct]-- vgg2 feed    LO gate line
                      Lp1          Lp1          Lp1
                       |            |            |      each cell: M2 (LO gate, behind Lp1)
                     cell 1       cell 2       cell 3            Lp2 (joint)
                       |            |            |               M1 (RF gate)
 ifn = dl_1 ----------+----Ld------+----Ld------+--Ld/2-- dle --[R+C]            drain line
   |  Lch (35 nH) to vdd, C_IF to vss, R_IF to vdd
   +--[Cc 20 pF]-- ifb --> jeldix_ifbuf (nMOS follower, cascoded sink) --[Cout]--> ifout (50 ohm)
 iref (50 uA in), en --> jeldix_bias --> vgg1, vgg2, vbuf, vbg           en --> enable pull-downs
```

Square brackets are kit devices (cap_cmim, rppd) in the core; every inductor is in jeldix_lines
(ind_q10: 1 ohm per nH in series, a shunt loss for Q = 10 at 7 GHz, each end's capacitance to the
substrate), outside the drawn core, and reaches its core pins through budgeted leads
(jeldix_leads: 0.15 nH and 15 fF a pin).

| block | file | what it is |
|---|---|---|
| jeldix_cell | ip/cell.sp | M1 and M2, sg13_lv_nmos 20 x 2 um x 0.13 um each, rfmode=1 |
| jeldix_core | ip/core.sp, layout/core.py | three cells, DC blocks, line taps and terminations, bias feeds, IF network (Cc as four 5 pF units), enable pull-downs; drawn, 461 x 128 um, 19 vss pins, filled, LEF |
| jeldix_leads | ip/leads.sp | the lead on each core pin but vss, at its budget (0.15 nH, 15 fF; 0.10 nH, 10 fF on the bias pins) |
| jeldix_lines | ip/lines.sp | 50 ohm, 60-degree artificial gate lines (1.2 nH), Lp1 = 2 nH, Lp2 = 0.5 nH, drain line, choke (35 nH); ind_q10 |
| jeldix_bias | ip/bias.sp, layout/bias.py | reference input through a transmission gate, 1:10 replica cell for vgg1 and vgg2, vbuf, vbg, enable decode; drawn, 48.4 x 96.1 um |
| jeldix_ifbuf | ip/ifbuf.sp, layout/ifbuf.py | source follower (gm 102 mS at 7.25 mA), cascoded sink, 30 pF output capacitor as four MIM units; drawn, 275 x 128 um |
| jeldix_macro | ip/macro.sp, layout/macro.py | buffer, bias block and core placed and wired; 809.5 x 128 um, LEF |
| jeldix (top) | ip/jeldix.sp, ip/jeldix.sym | `.subckt jeldix rf lo ifout en iref vdd vss`; benches include it; the xschem symbol has its pin order |

## Results

The table is generated (`make datasheet`, py/rowtable.py) from the values that
`signoff run signoff/jeldix.toml` leaves in build/signoff/jeldix/spec/values.csv: each row's worst
figure at each of the five corners of the locked limits file (tt at 1.2 V, 25 C; ss at 1.08 V and
ff at 1.32 V, each at -40 C and 105 C), over its RF frequencies and, for the mismatch rows, the
eight fixed-seed samples at tt. doc/datasheet.md carries the same table from the same run. Every
transistor row's bench simulates the **extracted blocks**: the core, the bias block and the buffer,
each from Magic's capacitance-only extraction of its filled layout with the metal fill drawn as
floating metal, the floating nets folded into the circuit's capacitances, every wiring capacitor
kept, and each device's extracted fingers merged into the drawn device (rfmode=1 where the
schematic has it): `make extracted`, named as each block's `extracted` netlist in
signoff/jeldix.toml. The leads and the lines are schematics; the model rows come from the
Verilog-A model fitted at the corner from block benches on the same extracted blocks. signoff's
own table labels every row "met on the schematic", since it gives that label to any row whose
bench holds a block without a layout, and the lines and leads have none by design; the rows that
the specification holds on the extracted core (cg_band, rl_rf, iso_lo_rf) are met after
extraction.
Rows not in the locked file are the project's own: iso_lo_rf_mismatch, stab_late, stab_trend and
cg_model_7g (the model's own gain at 7 GHz, the row that a fault in the lines moves).

<!-- rowtable: begin -->
| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | worst | where | from |
|---|---|---|---|---|---|---|---|---|---|
| cg_band | >= -6 dB | 6.807 | 3.965 | 6.049 | 6.537 | 8.739 | 3.965 dB | ss_hot, 8.5 GHz | extracted core, bias, buffer |
| cg_7g_typ | >= -3 dB | 7.928 | - | - | - | - | 7.928 dB | tt, 7 GHz | extracted core, bias, buffer |
| cg_7g_mismatch | >= -3 dB | 7.852 | - | - | - | - | 7.852 dB | tt, 7 GHz, sample 1 | extracted core, bias, buffer |
| rl_rf | >= 8 dB | 18.67 | 19.22 | 18.05 | 14.83 | 15.75 | 14.83 dB | ff_hot | extracted core, bias, buffer |
| iso_lo_rf | >= 20 dB | 33.98 | 31.61 | 29.63 | 34.17 | 33.55 | 29.63 dB | ss_cold | extracted core, bias, buffer |
| p_supply | <= 20 mW | 15.6 | - | - | - | - | 15.6 mW | tt, 8.5 GHz | extracted core, bias, buffer |
| p_supply_mismatch | <= 20 mW | 15.16 | - | - | - | - | 15.16 mW | tt, 7 GHz, sample 2 | extracted core, bias, buffer |
| i_pd | <= 20 uA | 0.005326 | 0.03185 | 0.0001388 | 0.6137 | 0.005215 | 0.6137 uA | ff_hot | extracted core, bias, buffer |
| t_wake | <= 500 ns | 303.7 | 373.1 | 379.1 | 252.4 | 244.1 | 379.1 ns | ss_cold | extracted core, bias, buffer |
| stab_ring | >= 20 dB | 45.67 | 43.64 | 42.81 | 50.55 | 49.68 | 42.81 dB | ss_cold | extracted core, bias, buffer |
| model_cg_err | <= 1 dB | 0.4299 | 0.3695 | 0.5124 | 0.3745 | 0.5445 | 0.5445 dB | ff_cold | model, fitted at the corner from block benches on the extracted blocks |
| ip1db_model | >= -15 dBm (stretch) | -8.277 | -7.094 | -9.014 | -7.421 | -8.837 | -9.014 dBm | ss_cold | model, fitted at the corner from block benches on the extracted blocks |
| cg_6g5_typ | >= 0 dB (stretch) | 8.089 | - | - | - | - | 8.089 dB | tt, 6.5 GHz | extracted core, bias, buffer |
| core_area | no limit (stretch) | - | - | - | - | - | 59021 um2 | the bounding box of jeldix_core | layout |
| iso_lo_rf_mismatch | >= 20 dB | 33.16 | - | - | - | - | 33.16 dB | tt, sample 2 | extracted core, bias, buffer |
| stab_late | >= 40 dB | 96.04 | 98.65 | 96.53 | 96.52 | 94.01 | 94.01 dB | ff_cold | extracted core, bias, buffer |
| stab_trend | >= 0 dB | 0 | 0 | 0 | 0 | 0 | 0 dB | tt | extracted core, bias, buffer |
| cg_model_7g | >= -3 dB | 7.498 | 5.025 | 7.194 | 6.959 | 9.011 | 5.025 dB | ss_hot | model, fitted at the corner from block benches on the extracted blocks |
<!-- rowtable: end -->

In that run (all figures from it: `signoff run signoff/jeldix.toml` within `bash .ci/run` on a
clean clone of ee12a22, SIGNOFF PASS, spec check 987 s): conversion gain at 7.0 GHz 7.93 dB at tt
with the core, the bias block and the buffer extracted; worst over the band and corners 3.97 dB
(ss_hot, 8.5 GHz). The model rows: the Verilog-A model's conversion gain at 7.0 GHz, a frequency
outside its fit, lies 0.37-0.54 dB below the transistors' at every corner (model_cg_err, limit
1 dB), and its input 1 dB compression point at 7.0 GHz is -9.0 dBm at worst (ip1db_model,
stretch, ss_cold; -8.3 dBm at tt), both **model**. Over the band the model's error grows toward
the edges, up to +1.26 dB at 8.5 GHz at ss_cold (doc/datasheet.md, the model's table).

**Fingers merged.** signoff's own extraction lists each 20-finger RF transistor as 20 single-finger
instances, which the kit's model gives 36 % more gate capacitance and a seventh of the gate
resistance of the drawn device (M1 at rest, 7 GHz: `signoff sim signoff/jeldix.toml fingers --corner
tt`) and which simulate 6 to 11 times slower. py/mergefingers.py (with its tests) merges each
device's exactly parallel fingers (same model, nets, length, width and flags) into one instance and
keeps every other line as extracted; signoff takes such a netlist only where it matches the
schematic and holds at least half of Magic's capacitance (`signoff help drawn`). On the
finger-by-finger netlist at tt (`make dr21`, before the bias block and the buffer were drawn) cg reads 7.32 / 7.64 / 6.46 dB at 6.0 /
7.0 / 8.5 GHz against 6.98 / 7.03 / 5.99 dB merged, rl_rf 26.90 against 18.69 dB and iso_lo_rf 29.72
against 33.95 dB; no row flips (doc/datasheet.md).

**The model.** model/jeldix.va (built by `make model` with OpenVAF; the .osdi is never committed)
is one continuous-time module with the top level's pins: the two ports' input impedance, the gate
lines' gain against frequency as second-order ddt sections, conversion as the RF at the cells
times a tanh of the LO there, with a tanh limit on the conversion current and on the buffer's
swing, the IF node's resonance, the buffer's gain and output network, LO leakage to the RF port
and into the IF node, and a first-order wake-up state that drives the supply, sleep and reference
currents. The bench `model` (py/modelbench.py, fits in py/modelfit.py, tests in
tests/test_modelfit.py) runs at each corner: block benches on the extracted blocks (the cells'
conversion current into a short at the IF node at 6.0, 6.5, 8.0 and 8.5 GHz, and at -10 dBm at
6.5 GHz, the ports, IF node and buffer by .ac, the buffer alone at rising amplitude, wake and
sleep), fits the parameters (the conversion by least squares through the four points, failing
beyond a 0.1 dB residual; what the LO does at 7.0 GHz interpolated from them, so no figure at
7.0 GHz enters the fit), runs the model's cg with cg's own sources, record and FFT, and the
transistors' cg at 7.0 GHz (benches/cg.sp itself), and prints their difference. Each corner's fitted model is left in
its run folder as a subcircuit `jeldix` (jeldix_model.sp) that takes the transistor netlist's
place. What it leaves out is in doc/datasheet.md.

**Planted faults.** Five, each a slip that a designer could make, each a patch that signoff
applies to a copy (the first lines say it is a deliberate test bug):
- rf_line_decimal (ip/lines.sp): the RF gate line's section written 12 nH for 1.2 nH. A faithful
  model follows such a fault, so model_cg_err stays met; the fault is aimed at the project's row
  cg_model_7g (the model's own gain at 7 GHz, at least -3 dB), in signoff/jeldix.toml.
- rf_line_short (ip/lines.sp): the RF line's first full section written from g1_1 to g1_1; caught
  by rl_rf on the sp bench (0.47 dB at tt on a copy), in signoff/jeldix.toml.
- rf_tap_size (layout/core.py): the RF taps drawn at the LO taps' size; caught by the core's LVS.
- bias_grid_unit (layout/bias.py): one unit of the pMOS mirror's grid drawn as another device's;
  caught by the bias block's LVS.
- ifbuf_cout_decimal (ip/ifbuf.sp): Cout's four units written a tenth of their sides; caught by the
  buffer's LVS, since the rows simulate the buffer's extraction.
Circuit faults that must move a row go into the lines, which stay schematic, since the drawn
blocks are simulated from their layouts (design review DR-12 and DR-25). The IP has no logic (en
is decoded by transistor inverters), so no logic fault, bench or flow applies.

**Noise figure, estimate from .noise.** 13.9 dB +/- 1.0 dB single sideband at RF 7.0 GHz, tt
(`make noise`, extracted core, before the bias block and the buffer were drawn; the LO frozen at 16 phases, .noise at the IF, referred through the
power gains by which the RF source reaches ifout: signal, image and the direct path at 650 MHz,
each from a transient). The uncertainty is the method's misreading of the one known source (the
RF source's own noise read 0.96 dB low). It is no row; its method and what it leaves out are in
doc/datasheet.md.

**RF-to-IF feedthrough.** An RF signal at the IF frequency (650 MHz, LO on at 6.35 GHz) reaches
ifout with +6.6 dB of gain at tt, +4.5 to +7.8 dB over the corners, about the conversion gain
(`make feedthrough`, extracted core, doc/feedthrough.md): an interferer at 650 MHz needs a
high-pass ahead of the RF port. The model has no such path.

The datasheet, doc/datasheet.md, carries the pins and their levels, operating conditions, this
table, the main curves (conversion gain against RF, S11 and isolation, the wake-up, the model
against the transistors, the drawn core), the LO leak at the IF output, the IF bandwidth, power,
sleep current, area, how to instantiate the netlist and the model, and what is not characterised.

Each drawn block and the macro have a configuration of their own (kind analog): DRC in the kit's
KLayout deck with its density rules, no violation and no density rule missed (antenna rules not
run), LVS, the extraction, the LEF abstract judged, and one row. In the same CI run, each with
SIGNOFF PASS: signoff/jeldix_core.toml, the IF node's impedance at 650 MHz on the extracted core
(core_zif >= 180 ohm: 192.7 ohm worst, ff_hot; 202.4 ohm at tt), with rf_tap_size caught by LVS;
signoff/jeldix_bias.toml, the rest current that the bias sets in a copy of the cell (bias_icell,
1.275-1.725 mA: 1.425 mA at ss_cold to 1.659 mA at ff_hot), with bias_grid_unit caught by LVS;
signoff/jeldix_ifbuf.toml, the buffer's gain from ifb into 50 ohm at 650 MHz (ifbuf_gain >=
-3.07 dB: -2.80 dB worst, ff_hot), with ifbuf_cout_decimal caught by LVS; signoff/jeldix_macro.toml,
cg at 7 GHz on the extracted macro with its spirals (macro_cg_7g >= -3 dB: 5.42 dB worst, ss_hot;
7.96 dB at tt).

![Conversion gain against RF at each corner](doc/cg_band.png)

doc/cg_band.png is drawn by py/plot_cg.py from the same run (`make datasheet`, part of `make check`).

![The drawn core](doc/core.png)

![The macro](doc/macro.png)

doc/core.png is drawn by layout/plot.py from build/gds/jeldix_core.gds (`make layout-png`): from
the west, the IF network (the four Cc units, C_IF, R_IF, R_bg) with the enable switches, Crf
(south) under Clo (north), the three cells with their RF taps below and LO taps beside them in a
vss ladder, the drain line's end, and the two terminations.

Other figures at tt, extracted core unless they say otherwise: IF node impedance 201 ohm at 650 MHz,
peak at 614 MHz, -3 dB edges at 442 and 842 MHz (`signoff sim signoff/jeldix.toml ifnode --corner
tt`, merged; 201.8 ohm, edges 443 and 846 MHz on Magic's finger-by-finger netlist in `signoff run
signoff/jeldix_core.toml`, row core_zif). The edges fall inside the 499.2 MHz UWB channel (400-900
MHz at this IF) by 42 and 58 MHz: the fill under Cc and the spirals' ends added capacitance at the
IF node, and Z_IF was held at 200 ohm for the gain (doc/design-notes.md, items 75 and 80). IF
buffer alone -2.52 dB from its gate into 50 ohm at 7.25 mA (schematic, `signoff sim
signoff/jeldix.toml ifbuf --corner tt`). Bias from the map: 0.72 V on M1's gate with its drain at
0.13 V, 1.5 mA a cell at rest (schematic, `make biasmap`, doc/biasmap.png).

The LO at the IF output: cg prints the LO line at ifout (lo_ifout_dbm, into the 50 ohm load). Over
the band and the five corners of the same signoff run (each cg run's post.log under
build/signoff/jeldix/spec/cg/), the worst is -13.2 dBm (ff_cold, RF 6.0 GHz, LO 5.35 GHz), where
the IF is -20.7 dBm; at 7 GHz, tt, the LO line is -20.3 dBm against an IF of -22.1 dBm. The LO
leak at the IF output is above the IF: a receiver that follows needs the low-pass that an IF
stage normally has.

Crossings (`make crossings`, outside CI; doc/crossings.md, generated, lists every figure with its
command): fast and hot at 1.08 V, and ss with best-case passives and ff with worst-case passives at
-40 C and 105 C. No block stops working and no row is missed there (run before the bias block and
the buffer were drawn).

### The technique's justification

benches/feedback.sp drives one cell at its DC bias from 50 ohm into 50 ohm in four cases, with
Lp1 = 2 nH and Lp2 = 0.5 nH (`signoff sim signoff/jeldix.toml feedback --corner tt --schematic`, schematic
cell, without the leads):

| cell gain (dB) | 6.0 GHz | 7.0 GHz | 8.5 GHz |
|---|---|---|---|
| Lp1 and Lp2 | -2.71 | -2.75 | -2.83 |
| Lp1 only | -2.79 | -2.87 | -2.99 |
| Lp2 only | -3.07 | -3.28 | -3.65 |
| neither | -3.12 | -3.35 | -3.73 |
| lift, both against neither | +0.41 | +0.59 | +0.90 |

The lift grows with frequency, as Kim's section 2.3 predicts. At DC bias most of it is Lp1's:
M1's triode conductance holds the joint and leaves Lp2 little to act on. With Lp1 = 3 nH and
Lp2 = 1 nH, the values before the leads were budgeted, the lift was 0.58, 0.82 and 1.19 dB. Under
the LO, `make lp2` sweeps Lp2 on the whole extracted core with its leads (doc/datasheet.md).

![Feedback bench](doc/feedback.png)

## Commands

Both do all their own set-up on a fresh machine (they install numpy, scipy, matplotlib, pytest,
pytest-xdist and klayout with pip, build the core's GDS from layout/core.py with its fill and LEF,
its extraction with the fill folded and the fingers merged and, for make check, the Verilog-A model
with OpenVAF); they need ngspice 45, Magic and netgen (for signoff's LVS and extraction), OpenVAF,
the klayout program (the kit's filler), the IHP SG13G2 kit under $PDK_ROOT, the EDA Python with the
klayout module ($PYTHON_EXE, default /opt/eda/bin/python3), and `signoff`.

    make run      # the main job: conversion gain across 6.0-8.5 GHz at the typical corner, as a table
    make check    # the blocks' and the macro's GDS and merged extractions, tests, bias map,
                  # feedback bench, the model's build, signoff run on each configuration, the
                  # datasheet's plots and tables, pending list

CI runs `bash .ci/run`, which installs what it uses, calls `make check` and prints each sign-off
configuration's check times and its own wall time (doc/runs.md records them). Outside CI:
`make crossings` (the range crossings, doc/crossings.md), `make dr2` (the gate lines against
lumped sections), `make dr21` (the RF fingers one by one against merged, at tt), `make mismatch`
(the cells' rest currents, isolation and gain over 8 samples), `make layout-png` (doc/core.png
and doc/macro.png), `make macro` (the macro's GDS, LEF and extraction), `make xcg` (the buffer's
MOS capacitor's value),
`make noise` (the noise-figure estimate with its calibration, about 90 s), `make feedthrough`
(the RF-to-IF feedthrough at 650 MHz, five corners, doc/feedthrough.md, about 2 minutes),
`make ground` (isolation and return loss with every vss pin behind a ground lead, five corners,
about 10 minutes), `make lp2` (Lp2 swept from 0.5 to 2 nH at tt and ss_hot over the band, about
45 minutes; `JOBS=6` runs six points at once for both), `make dr19` (the fill's effect at tt),
`make datasheet` (the datasheet's plots and tables, with the core's and the macro's pin tables, from the last
sign-off run).

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`). It runs the benches at
every corner and mismatch sample, holds each figure to the locked limits in
signoff/jeldix.limits.toml (an equal copy of the locked file, never edited), and prints a verdict
as its last line. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending, which lists every row, part and fault not yet met or built. Five
configurations: signoff/jeldix.toml (kind models: every locked row, simulated with the three
extracted blocks, and the planted faults in the lines), and four of kind analog, each listing one
drawn cell with its DRC and density rules, LVS, extraction, LEF and one row of its own:
signoff/jeldix_core.toml (the IF node's impedance), signoff/jeldix_bias.toml (the rest current
that the bias sets in a copy of the cell), signoff/jeldix_ifbuf.toml (the buffer's gain into
50 ohm) and signoff/jeldix_macro.toml (cg at 7 GHz of the extracted macro with its spirals), the
first three with a planted fault that their LVS catches.

## Layout of the repository

- ip/: the blocks, one subcircuit a file, each size with its reason beside it; leads.sp, the
  budgeted lead on each core pin.
- benches/: plain ngspice decks, one a bench (cg, sp, pd, wake, stab for the rows; ifnode for the
  core's row; feedback, ifbuf, dr2, rest, noise, fingers, ground, lp2 outside them; benches/model/,
  the model bench's block decks and its model decks; cg_body.inc, the cg run shared by cg.sp and
  the model's cg; sp_body.inc, the sp run shared by sp.sp and ground.sp).
- py/: the measurements (ifpower.py: the IF FFT; ringdown.py: the stability windows; biasmap.py;
  runlog.py: a run whose operating point fell back to a transient one gives no figure;
  modelbench.py and modelfit.py: the model bench and its fits; noise.py: the noise estimate's
  reduction and calibration; feedthrough.py: the line at the RF's own frequency at ifout),
  mergefingers.py (the extraction with each RF transistor's fingers merged), foldfloat.py (the
  fill's floating nets folded into the nets' capacitances), coupling.py (each cell's gate
  couplings), gdspins.py (a GDS's pins), pintable.py (the core's and the macro's pin tables with their leads),
  ground.py (the ground study's table), lp2sweep.py (the Lp2 sweep's table), the band table, the
  row table (rowtable.py), the model table (modeltable.py), the fingers comparison (dr21.py) and
  the plots.
- model/: jeldix.va, the receiver's Verilog-A model (make model builds build/model/jeldix.osdi).
- layout/: core.py, bias.py and ifbuf.py, the drawn blocks (klayout.db with the kit's PCells, the
  helpers in kit.py); macro.py, the assembly; fill.py, the kit's filler run on each; lef.py, the
  LEF abstracts (make layout and make macro write build/gds/ and build/lef/, never committed);
  plot.py, the pictures.
- tests/: pytest on known answers; test inputs written here are in tests/cases/ (the .json cases
  are written by the make_cases.py beside them); tests/faults/, planted faults (patches applied to
  a copy by signoff); tests/crossings/, the crossings' corners.
- signoff/: the five configurations, the locked limits, the pending list.
- doc/: the datasheet (datasheet.md), design notes (each failure, its cause and fix), the review table
  (design_review.rst), the records of runs and CI times (runs.md), the crossings table
  (generated by py/crossings.py), plots (written by py/biasmap.py, py/plot_feedback.py,
  py/plot_cg.py and layout/plot.py).
