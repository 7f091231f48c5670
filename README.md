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
DC blocks, line taps and terminations, bias feeds, IF network and enable switches) is drawn by a
klayout.db script (layout/core.py), clean in the kit's DRC and in LVS, and every locked row is
simulated on its extracted netlist, each RF transistor's 20 extracted fingers merged back into
the drawn 20-finger device (py/mergefingers.py); the inductors (jeldix_lines), the bias block and
the IF buffer stay schematic, as the specification has them. A Verilog-A model
(model/jeldix.va), fitted at each corner from block benches on the extracted core, budgets the
receiver and is held to the transistors. The datasheet is docs/datasheet.md.

## Block diagram

```
 rf --[Crf]-- Lg/2 -- g1_1 --Lg-- g1_2 --Lg-- g1_3 -- Lg/2 --[Rt+Ct]-- vgg1 feed    RF gate line
 lo --[Clo]-- Ll/2 -- lo_1 --Ll-- lo_2 --Ll-- lo_3 -- Ll/2 --[Rt+Ct]-- vgg2 feed    LO gate line
                      Lp1          Lp1          Lp1
                       |            |            |      each cell: M2 (LO gate, behind Lp1)
                     cell 1       cell 2       cell 3            Lp2 (joint)
                       |            |            |               M1 (RF gate)
 ifn = dl_1 ----------+----Ld------+----Ld------+--Ld/2-- dle --[R+C]            drain line
   |  Lch (45 nH) to vdd, C_IF to vss, R_IF to vdd
   +--[Cc 20 pF]-- ifb --> jeldix_ifbuf (nMOS follower, cascoded sink) --[Cout]--> ifout (50 ohm)
 iref (50 uA in), en --> jeldix_bias --> vgg1, vgg2, vbuf, vbg           en --> enable pull-downs
```

Square brackets are kit devices (cap_cmim, rppd) in the core; every inductor is in jeldix_lines
(ind_q10: 1 ohm per nH in series, a shunt loss for Q = 10 at 7 GHz), outside the drawn core.

| block | file | what it is |
|---|---|---|
| jeldix_cell | ip/cell.sp | M1 and M2, sg13_lv_nmos 20 x 2 um x 0.13 um each, rfmode=1 |
| jeldix_core | ip/core.sp, layout/core.py | three cells, DC blocks, line taps and terminations, bias feeds, IF network (Cc as four 5 pF units), enable pull-downs; drawn, 443 x 128 um |
| jeldix_lines | ip/lines.sp | 50 ohm, 60-degree artificial gate lines (1.2 nH), Lp1 = 3 nH, Lp2 = 1 nH, drain line, choke; ind_q10 |
| jeldix_bias | ip/bias.sp | reference input through a transmission gate, 1:10 replica cell for vgg1 and vgg2, vbuf, vbg, enable decode |
| jeldix_ifbuf | ip/ifbuf.sp | source follower (gm 102 mS at 7.25 mA), cascoded sink, 30 pF output capacitor |
| jeldix (top) | ip/jeldix.sp | `.subckt jeldix rf lo ifout en iref vdd vss`; benches include it |

## Results

The table is generated (`make datasheet`, py/rowtable.py) from the values that
`signoff run signoff/jeldix.toml` leaves in build/signoff/jeldix/spec/values.csv: each row's worst
figure at each of the five corners of the locked limits file (tt at 1.2 V, 25 C; ss at 1.08 V and
ff at 1.32 V, each at -40 C and 105 C), over its RF frequencies and, for the mismatch rows, the
eight fixed-seed samples at tt. docs/datasheet.md carries the same table from the same run. Every
transistor row's bench simulates the **extracted core** (Magic's capacitance-only extraction of
build/gds/jeldix_core.gds, every wiring capacitor kept, with each RF transistor's 20 single-finger
instances merged into the drawn 20-finger device, rfmode=1: `make extracted`, named as the core's
`extracted` netlist in signoff/jeldix.toml) with the lines, the bias block and the buffer as
schematics; the model rows come from the Verilog-A model
fitted at the corner from block benches on the same extracted core. signoff's own table labels
every row "met on the schematic", since it gives that label to any row whose bench holds a block
without a layout, and the lines, bias and buffer have none by design; the rows that the
specification holds on the extracted core (cg_band, rl_rf, iso_lo_rf) are met after extraction.
Rows not in the locked file are the project's own: iso_lo_rf_mismatch, stab_late, stab_trend and
cg_model_7g (the model's own gain at 7 GHz, the row that a fault in the blocks moves).

<!-- rowtable: begin -->
| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | worst | where | from |
|---|---|---|---|---|---|---|---|---|---|
| cg_band | >= -6 dB | 6.73 | 4.748 | 7.044 | 5.796 | 7.923 | 4.748 dB | ss_hot, 6 GHz | extracted core |
| cg_7g_typ | >= -3 dB | 7.066 | - | - | - | - | 7.066 dB | tt, 7 GHz | extracted core |
| cg_7g_mismatch | >= -3 dB | 6.777 | - | - | - | - | 6.777 dB | tt, 7 GHz, sample 8 | extracted core |
| rl_rf | >= 8 dB | 16.1 | 15.47 | 14.99 | 13.19 | 13.9 | 13.19 dB | ff_hot | extracted core |
| iso_lo_rf | >= 20 dB | 38.83 | 36.22 | 34.52 | 37.04 | 36.44 | 34.52 dB | ss_cold | extracted core |
| p_supply | <= 20 mW | 14.43 | - | - | - | - | 14.43 mW | tt, 8.5 GHz | extracted core |
| p_supply_mismatch | <= 20 mW | 14.7 | - | - | - | - | 14.7 mW | tt, 7 GHz, sample 6 | extracted core |
| i_pd | <= 20 uA | 0.006004 | 0.03309 | 0.0001865 | 0.6263 | 0.006657 | 0.6263 uA | ff_hot | extracted core |
| t_wake | <= 500 ns | 301.7 | 371.3 | 377.3 | 250.7 | 242.4 | 377.3 ns | ss_cold | extracted core |
| stab_ring | >= 20 dB | 61.37 | 55.76 | 54.68 | 67.2 | 67.51 | 54.68 dB | ss_cold | extracted core |
| model_cg_err | <= 1 dB | 0.2233 | 0.2344 | 0.1236 | 0.2665 | 0.2201 | 0.2665 dB | ff_hot | model, fitted at the corner from block benches on the extracted core |
| ip1db_model | >= -15 dBm (stretch) | -7.388 | -6.689 | -8.701 | -6.879 | -7.899 | -8.701 dBm | ss_cold | model, fitted at the corner from block benches on the extracted core |
| cg_6g5_typ | >= 0 dB (stretch) | 6.897 | - | - | - | - | 6.897 dB | tt, 6.5 GHz | extracted core |
| core_area | no limit (stretch) | - | - | - | - | - | 56703 um2 | the bounding box of jeldix_core | layout |
| iso_lo_rf_mismatch | >= 20 dB | 37.94 | - | - | - | - | 37.94 dB | tt, sample 3 | extracted core |
| stab_late | >= 40 dB | 96.45 | 99.4 | 97.13 | 95.84 | 93.63 | 93.63 dB | ff_cold | extracted core |
| stab_trend | >= 0 dB | 0 | 0 | 0 | 0 | 0 | 0 dB | tt | extracted core |
| cg_model_7g | >= -3 dB | 7.289 | 5.275 | 7.517 | 6.456 | 8.557 | 5.275 dB | ss_hot | model, fitted at the corner from block benches on the extracted core |
<!-- rowtable: end -->

In that run (all figures from it; SIGNOFF PASS in 662 s): conversion gain at 7.0 GHz 7.07 dB at
tt on the extracted core; worst over the band and corners 4.75 dB (ss_hot, 6.0 GHz). The model
rows: the Verilog-A model's conversion gain at 7.0 GHz, a frequency outside its fit, lies
0.12-0.27 dB above the transistors' at every corner (model_cg_err, limit 1 dB), and its input
1 dB compression point at 7.0 GHz is -8.7 dBm at worst (ip1db_model, stretch, ss_cold; -7.4 dBm
at tt), both **model**.

**Fingers merged.** signoff's own extraction lists each 20-finger RF transistor as 20 single-finger
instances, which the kit's model gives 36 % more gate capacitance and a seventh of the gate
resistance of the drawn device (M1 at rest, 7 GHz: `signoff sim signoff/jeldix.toml fingers
--corner tt`) and which simulate 6 to 11 times slower. py/mergefingers.py (with its tests) merges
each device's exactly parallel fingers (same model, nets, length, width and flags) into one
instance and keeps every other line as extracted; signoff takes such a netlist only where it
matches the schematic and holds at least half of Magic's capacitance (`signoff help drawn`). On
the finger-by-finger netlist at tt (`make dr21`) cg reads 6.47 / 7.15 / 7.61 dB at 6.0 / 7.0 /
8.5 GHz against 6.73 / 7.07 / 7.36 dB merged, rl_rf 15.58 against 16.10 dB and iso_lo_rf 35.02
against 38.83 dB; no row flips (docs/datasheet.md).

**The model.** model/jeldix.va (built by `make model` with OpenVAF; the .osdi is never committed)
is one continuous-time module with the top level's pins: the two ports' input impedance, the gate
lines' gain against frequency as second-order ddt sections, conversion as the RF at the cells
times a tanh of the LO there, with a tanh limit on the conversion current and on the buffer's
swing, the IF node's resonance, the buffer's gain and output network, LO leakage to the RF port
and into the IF node, and a first-order wake-up state that drives the supply, sleep and reference
currents. The bench `model` (py/modelbench.py, fits in py/modelfit.py, tests in
tests/test_modelfit.py) runs at each corner: block benches on the extracted core (the cells'
conversion current into a short at the IF node at 6.0, 6.5, 8.0 and 8.5 GHz, and at -10 dBm at
6.5 GHz, the ports, IF node and buffer by .ac, the buffer alone at rising amplitude, wake and
sleep), fits the parameters (the conversion by least squares through the four points, failing
beyond a 0.1 dB residual; what the LO does at 7.0 GHz interpolated from them, so no figure at
7.0 GHz enters the fit), runs the model's cg with cg's own sources, record and FFT, and the
transistors' cg at 7.0 GHz (benches/cg.sp itself), and prints their difference. Each corner's fitted model is left in
its run folder as a subcircuit `jeldix` (jeldix_model.sp) that takes the transistor netlist's
place. What it leaves out is in docs/datasheet.md.

**Planted faults.** Three, each a slip that a designer could make, each a patch that signoff
applies to a copy (the first lines say it is a deliberate test bug):
- rf_line_decimal (tests/faults/rf_line_decimal.patch, ip/lines.sp): the RF gate line's section
  written 12 nH for 1.2 nH; caught by rl_rf on the sp bench (0.44-0.49 dB at the five corners
  against at least 8 dB; the faults check of the sign-off run).
- ifbuf_cout_decimal (tests/faults/ifbuf_cout_decimal.patch, ip/ifbuf.sp): the buffer's 30 pF
  output capacitor drawn 100 times too small. A faithful model follows such a fault, so
  model_cg_err stays met; the fault is aimed at the project's row cg_model_7g (the model's own
  gain at 7 GHz, at least -3 dB): -16.6 to -13.7 dB at the five corners in the faults check of
  the sign-off run. On a patched copy at ss_hot the model read -15.62 dB against the
  transistors' -15.86 dB (`signoff sim ... model --corner ss_hot`).
- rf_tap_size (signoff/jeldix_core.toml, a patch to layout/core.py): the RF taps drawn at the LO
  taps' size; caught by LVS.
Circuit faults go into the blocks that stay schematic, since the core is simulated from its
layout (design review DR-12). The IP has no logic (en is decoded by transistor inverters), so no
logic fault, bench or flow applies.

**Noise figure, estimate from .noise.** 13.7 dB +/- 2.0 dB single sideband at RF 7.0 GHz, tt
(`make noise`, extracted core; the LO frozen at 16 phases, .noise at the IF, referred through the
power gains by which the RF source reaches ifout: signal, image and the direct path at 650 MHz,
each from a transient). The uncertainty is the method's misreading of the one known source (the
RF source's own noise read 2.0 dB low). It is no row; its method and what it leaves out are in
docs/datasheet.md.

**RF-to-IF feedthrough.** An RF signal at the IF frequency (650 MHz, LO on at 6.35 GHz) reaches
ifout with +8.1 dB of gain at tt, +6.7 to +8.8 dB over the corners, at least the conversion gain
(`make feedthrough`, extracted core, docs/feedthrough.md): an interferer at 650 MHz needs a
high-pass ahead of the RF port. The model has no such path.

The datasheet, docs/datasheet.md, carries the pins and their levels, operating conditions, this
table, the main curves (conversion gain against RF, S11 and isolation, the wake-up, the model
against the transistors, the drawn core), the LO leak at the IF output, the IF bandwidth, power,
sleep current, area, how to instantiate the netlist and the model, and what is not characterised.

The drawn core has a configuration of its own, `signoff run signoff/jeldix_core.toml` (kind
analog): DRC in the kit's KLayout deck, no violation (density and antenna rules not run); LVS:
34 devices and 32 ports match; one row on the core, the IF node's impedance at 650 MHz on the
extracted core, core_zif >= 180 ohm: 189 ohm worst (ff_hot), 200 ohm at tt, 210 ohm at ss_cold;
and the planted layout fault (tests/faults/rf_tap_size.patch) caught by LVS.

![Conversion gain against RF at each corner](docs/cg_band.png)

docs/cg_band.png is drawn by py/plot_cg.py from the same run (`make datasheet`, part of `make check`).

![The drawn core](docs/core.png)

docs/core.png is drawn by layout/plot.py from build/gds/jeldix_core.gds (`make layout-png`): from
the west, the IF network (the four Cc units, C_IF, R_IF, R_bg) with the enable switches, Crf
(south) under Clo (north), the three cells with their RF taps below and LO taps beside them in a
vss ladder, the drain line's end, and the two terminations.

Other figures at tt, extracted core unless they say otherwise: IF node impedance 199.5 ohm at
650 MHz, peak at 606 MHz, -3 dB edges at 403 and 895 MHz (`signoff sim signoff/jeldix.toml ifnode
--corner tt`; 200 ohm on Magic's finger-by-finger netlist in `signoff run
signoff/jeldix_core.toml`, row core_zif; the lower edge misses 400 MHz by 3 MHz, kept so to hold
Z_IF at 200 ohm). IF buffer
alone -2.52 dB from its gate into 50 ohm at 7.25 mA (schematic, `signoff sim signoff/jeldix.toml
ifbuf --corner tt`). Bias from the map: 0.72 V on M1's gate with its drain at 0.13 V, 1.5 mA a
cell at rest (schematic, `make biasmap`, docs/biasmap.png).

The LO at the IF output: cg prints the LO line at ifout (lo_ifout_dbm, into the 50 ohm load). Over
the band and the five corners of the same signoff run (each cg run's post.log under
build/signoff/jeldix/spec/cg/), the worst is -14.8 dBm (ff_cold, RF 6.0 GHz, LO 5.35 GHz), where
the IF is -22.1 dBm; at 7 GHz, tt, the LO line is -19.1 dBm against an IF of -22.9 dBm. The LO
leak at the IF output is above the IF: a receiver that follows needs the low-pass that an IF
stage normally has.

Crossings (`make crossings`, outside CI; docs/crossings.md, generated, lists every figure with its
command): fast and hot at 1.08 V, and ss with best-case passives and ff with worst-case passives at
-40 C and 105 C. No block stops working and no row is missed there.

### The technique's justification

benches/feedback.sp drives one cell at its DC bias from 50 ohm into 50 ohm in four cases
(`signoff sim signoff/jeldix.toml feedback --corner tt`, schematic):

| cell gain (dB) | 6.0 GHz | 7.0 GHz | 8.5 GHz |
|---|---|---|---|
| Lp1 and Lp2 | -2.54 | -2.53 | -2.54 |
| Lp1 only | -2.57 | -2.56 | -2.45 |
| Lp2 only | -3.08 | -3.30 | -3.69 |
| neither | -3.12 | -3.35 | -3.73 |
| lift, both against neither | +0.58 | +0.82 | +1.19 |

The lift grows with frequency, as Kim's section 2.3 predicts. At DC bias it is almost all Lp1's:
M1's triode conductance holds the joint and leaves Lp2 little to act on. Under the LO, transient
conversion runs of the core gave +0.7, +1.2 and +1.5 dB with both inductors against none, Lp2
adding about 0.6 dB at 6-7 GHz (core runs at an earlier bias point, noted in the deck's header).

![Feedback bench](docs/feedback.png)

## Commands

Both do all their own set-up on a fresh machine (they install numpy, scipy, matplotlib and pytest
with pip, build the core's GDS from layout/core.py and its extraction with the fingers merged
and, for make check, the Verilog-A model with OpenVAF); they need ngspice 45, Magic and netgen
(for signoff's LVS and extraction), OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, the EDA Python
with the klayout module ($PYTHON_EXE, default /opt/eda/bin/python3), and `signoff`.

    make run      # the main job: conversion gain across 6.0-8.5 GHz at the typical corner, as a table
    make check    # the drawn core's GDS and its merged extraction, tests, bias map, feedback
                  # bench, the model's build, signoff run on each configuration, the
                  # datasheet's plots and tables, pending list

CI runs `bash .ci/run`, which installs what it uses, calls `make check` and prints each sign-off
configuration's check times and its own wall time (docs/review.md records them). Outside CI:
`make crossings` (the range crossings, docs/crossings.md), `make dr2` (the gate lines against
lumped sections), `make dr21` (the RF fingers one by one against merged, at tt), `make mismatch`
(the cells' rest currents, isolation and gain over 8 samples), `make layout-png` (docs/core.png),
`make noise` (the noise-figure estimate with its calibration, about 90 s), `make feedthrough`
(the RF-to-IF feedthrough at 650 MHz, five corners, docs/feedthrough.md, about 2 minutes),
`make datasheet` (the datasheet's plots and tables from the last sign-off run).

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`). It runs the benches at
every corner and mismatch sample, holds each figure to the locked limits in
signoff/jeldix.limits.toml (an equal copy of the locked file, never edited), and prints a verdict
as its last line. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on signoff/pending, which lists every row, part and fault not yet met or built. Two
configurations: signoff/jeldix.toml (kind models: every locked row, simulated with the extracted
core) and signoff/jeldix_core.toml (kind analog: the drawn core's DRC, LVS, extraction, one row
on the core, and the planted layout fault).

## Layout of the repository

- ip/: the blocks, one subcircuit a file, each size with its reason beside it.
- benches/: plain ngspice decks, one a bench (cg, sp, pd, wake, stab for the rows; ifnode for the
  core's row; feedback, ifbuf, dr2, rest, noise, fingers outside them; benches/model/, the model bench's
  block decks and its model decks; cg_body.inc, the cg run shared by cg.sp and the model's cg).
- py/: the measurements (ifpower.py: the IF FFT; ringdown.py: the stability windows; biasmap.py;
  runlog.py: a run whose operating point fell back to a transient one gives no figure;
  modelbench.py and modelfit.py: the model bench and its fits; noise.py: the noise estimate's
  reduction and calibration; feedthrough.py: the line at the RF's own frequency at ifout),
  mergefingers.py (the extraction with each RF transistor's fingers merged), the band table, the
  row table (rowtable.py), the model table (modeltable.py), the fingers comparison (dr21.py) and
  the plots.
- model/: jeldix.va, the receiver's Verilog-A model (make model builds build/model/jeldix.osdi).
- layout/: core.py, the drawn core (klayout.db with the kit's PCells; make layout writes
  build/gds/jeldix_cell.gds and build/gds/jeldix_core.gds, never committed); plot.py, its picture.
- tests/: pytest on known answers; test inputs written here are in tests/cases/ (the .json cases
  are written by the make_cases.py beside them); tests/faults/, planted faults (patches applied to
  a copy by signoff); tests/crossings/, the crossings' corners.
- signoff/: the two configurations, the locked limits, the pending list.
- docs/: the datasheet (datasheet.md), design notes (each failure, its cause and fix), the review table, the crossings table
  (generated by py/crossings.py), plots (written by py/biasmap.py, py/plot_feedback.py,
  py/plot_cg.py and layout/plot.py).
