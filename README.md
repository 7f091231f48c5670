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
simulated on its extracted netlist; the inductors (jeldix_lines), the bias block and the IF buffer
stay schematic, as the specification has them. The Verilog-A model is not built yet
(signoff/pending lists all that is open).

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

Each figure is the worst over the five corners of the locked limits file (tt at 1.2 V, 25 C;
ss at 1.08 V and ff at 1.32 V, each at -40 C and 105 C), made by `signoff run signoff/jeldix.toml`
(the spec check, 301 s on this machine's 8 cores). Every row's bench simulates the **extracted
core** (capacitance-only extraction of build/gds/jeldix_core.gds, 661 fF of wiring, the cells'
RF transistors finger by finger with rfmode=1) with the lines, the bias block and the buffer as
schematics. signoff's own table labels every row "met on the schematic", since it gives that
label to any row whose bench holds a block without a layout, and the lines, bias and buffer have
none by design; the rows that the specification holds on the extracted core (cg_band, rl_rf,
iso_lo_rf) are met after extraction.

| row | limit | figure | where | from |
|---|---|---|---|---|
| cg_band: conversion gain, 6.0-8.5 GHz, every corner | >= -6 dB | 4.51 dB | ss_hot, 6.0 GHz | extracted core, signoff run: met after extraction |
| cg_7g_typ: conversion gain at 7.0 GHz, tt | >= -3 dB | 7.15 dB | tt | extracted core, signoff run |
| cg_7g_mismatch: the same, 8 fixed-seed mismatch samples | >= -3 dB | 6.75 dB | tt, sample 3 | extracted core, signoff run |
| rl_rf: RF return loss, 6.0-8.5 GHz, LO at DC bias | >= 8 dB | 13.7 dB | ss_cold | extracted core, signoff run: met after extraction |
| iso_lo_rf: LO-to-RF isolation, 5.35-7.85 GHz | >= 20 dB | 31.0 dB | ss_cold | extracted core, signoff run: met after extraction |
| iso_lo_rf_mismatch (own row): the same, 8 samples at tt | >= 20 dB | 34.5 dB | tt, sample 2 | extracted core, signoff run |
| p_supply: supply power in operation, tt | <= 20 mW | 14.1 mW | tt, 8.5 GHz | extracted core, signoff run |
| p_supply_mismatch | <= 20 mW | 14.2 mW | tt, sample 2 | extracted core, signoff run |
| i_pd: power-down current, vdd and iref | <= 20 uA | 0.63 uA | ff_hot | extracted core, signoff run |
| t_wake: wake-up to 2 % of settled | <= 500 ns | 378 ns | ss_cold | extracted core, signoff run |
| stab_ring: ring after a kick, 0.2-1.2 ns against 4-5 ns | >= 20 dB | 58.3 dB | ss_cold | extracted core, signoff run |
| stab_late (own row): 0.2-1.2 ns against 14-15 ns | >= 40 dB | 96.8 dB | ff_cold | extracted core, signoff run |
| stab_trend (own row): 4-5 ns against 14-15 ns | >= 0 dB | 0 dB (both under the floor) | every corner | extracted core, signoff run |
| model_cg_err: model against transistors at 7 GHz | <= 1 dB | not built | - | pending |
| cg_6g5_typ (stretch): conversion gain at 6.5 GHz, tt | >= 0 dB | 6.80 dB | tt | extracted core, signoff run |
| core_area (stretch): the drawn core's bounding box | - | 56,703 um2 (443 x 128 um) | - | layout, signoff run |
| ip1db_model (stretch) | >= -15 dBm | not built | - | pending |

The drawn core has a configuration of its own, `signoff run signoff/jeldix_core.toml` (kind
analog): DRC in the kit's KLayout deck, no violation (density and antenna rules not run); LVS:
34 devices and 32 ports match; one row on the core, the IF node's impedance at 650 MHz on the
extracted core, core_zif >= 180 ohm: 189 ohm worst (ff_hot), 200 ohm at tt, 210 ohm at ss_cold;
and the planted layout fault (tests/faults/rf_tap_size.patch) caught by LVS.

![Conversion gain against RF at each corner](docs/cg_band.png)

docs/cg_band.png is drawn by py/plot_cg.py from the same run (`make plots`).

![The drawn core](docs/core.png)

docs/core.png is drawn by layout/plot.py from build/gds/jeldix_core.gds (`make layout-png`): from
the west, the IF network (the four Cc units, C_IF, R_IF, R_bg) with the enable switches, Crf
(south) under Clo (north), the three cells with their RF taps below and LO taps beside them in a
vss ladder, the drain line's end, and the two terminations.

Other figures at tt, extracted core unless they say otherwise: IF node impedance 200 ohm at 650 MHz,
peak at 608 MHz, -3 dB edges at 405 and 900 MHz (`signoff run signoff/jeldix_core.toml`, row
core_zif; the lower edge misses 400 MHz by 5 MHz, kept so to hold Z_IF at 200 ohm). IF buffer
alone -2.52 dB from its gate into 50 ohm at 7.25 mA (schematic, `signoff sim signoff/jeldix.toml
ifbuf --corner tt`). Bias from the map: 0.72 V on M1's gate with its drain at 0.13 V, 1.5 mA a
cell at rest (schematic, `make biasmap`, docs/biasmap.png).

The LO at the IF output: cg prints the LO line at ifout (lo_ifout_dbm, into the 50 ohm load). Over
the band and the five corners of the same signoff run (each cg run's post.log under
build/signoff/jeldix/spec/cg/), the worst is -15.5 dBm (ff_cold, RF 6.0 GHz, LO 5.35 GHz), where
the IF is -22.3 dBm; at 7 GHz, tt, the LO line is -19.4 dBm against an IF of -22.9 dBm. The LO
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
with pip, and build the core's GDS from layout/core.py); they need ngspice 45, Magic and netgen
(for signoff's LVS and extraction), the IHP SG13G2 kit under $PDK_ROOT, the EDA Python with the
klayout module ($PYTHON_EXE, default /opt/eda/bin/python3), and `signoff`.

    make run      # the main job: conversion gain across 6.0-8.5 GHz at the typical corner, as a table
    make check    # the drawn core's GDS, tests, bias map, feedback bench, signoff run on each
                  # configuration, plots, pending list

CI runs `bash .ci/run`, which installs what it uses and calls `make check`. Outside CI:
`make crossings` (the range crossings, docs/crossings.md), `make dr2` (the gate lines against
lumped sections), `make mismatch` (the cells' rest currents, isolation and gain over 8 samples),
`make layout-png` (docs/core.png).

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
  core's row; feedback, ifbuf, dr2, rest outside them).
- py/: the measurements (ifpower.py: the IF FFT; ringdown.py: the stability windows; biasmap.py;
  runlog.py: a run whose operating point fell back to a transient one gives no figure), the
  band table and the plots.
- layout/: core.py, the drawn core (klayout.db with the kit's PCells; make layout writes
  build/gds/jeldix_cell.gds and build/gds/jeldix_core.gds, never committed); plot.py, its picture.
- tests/: pytest on known answers; test inputs written here are in tests/cases/ (the .json cases
  are written by the make_cases.py beside them); tests/faults/, planted faults (patches applied to
  a copy by signoff); tests/crossings/, the crossings' corners.
- signoff/: the two configurations, the locked limits, the pending list.
- docs/: design notes (each failure, its cause and fix), the review table, the crossings table
  (generated by py/crossings.py), plots (written by py/biasmap.py, py/plot_feedback.py,
  py/plot_cg.py and layout/plot.py).
