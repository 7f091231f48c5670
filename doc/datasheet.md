# Jeldix: 6.0-8.5 GHz receive down-conversion mixer, IHP SG13G2

## 1 Description

Jeldix is a hard macro for an automotive ultra-wideband ranging receiver. It converts RF from 6.0
to 8.5 GHz, with a 4 dBm LO 650 MHz below it, to a 650 MHz IF into 50 ohm. It runs from one
1.08-1.32 V supply and sleeps between ranging bursts.

The core is a three-cell distributed cascode drain mixer (Kim, "A Wideband and Low-Power
Distributed Cascode Mixer Using Inductive Feedback", Sensors 2022, sections 2.1-2.4). The RF and
the LO travel along two 50 ohm artificial gate lines to three cascode cells, and the cells' IF
currents add on a drain line. Each cell has inductive positive feedback, Lp1 in series with the
LO transistor's gate and Lp2 between the two transistors, which raises its gain toward the top of
the band. A replica bias sets the cells' gate voltages from a 50 uA reference. An IF network, in
which a 35 nH choke resonates the drain line's capacitance near 650 MHz, loads the drain line, and
an nMOS source follower drives the IF output.

The macro is built from the blocks below.

| block | file | contents |
|---|---|---|
| jeldix_core | ip/core.sp, ip/cell.sp, layout/core.py | the three cells, DC blocks, line taps and terminations, bias feeds, IF network and enable pull-downs (drawn) |
| jeldix_lines | ip/lines.sp | every inductor (gate lines, Lp1, Lp2, drain line, choke) as the project's model ind_q10 |
| jeldix_leads | ip/leads.sp | the budgeted lead on each core pin but vss |
| jeldix_bias | ip/bias.sp, layout/bias.py | reference input, 1:10 replica bias, enable decode (drawn) |
| jeldix_ifbuf | ip/ifbuf.sp, layout/ifbuf.py | source follower with a cascoded sink and a 30 pF output capacitor (drawn) |
| jeldix_macro | ip/macro.sp, layout/macro.py | the three drawn blocks placed and wired into one GDS |
| jeldix | ip/jeldix.sp | the top level of the sign-off rows |

### 1.1 Sources of the figures

Each figure says beside it where it comes from. **Extracted** means the three drawn blocks (core,
bias block, IF buffer) simulated from their capacitance-only extractions, with the inductors and
the budgeted leads as schematics, which is how every sign-off row sees them. **Extracted core**
marks a figure made before the bias block and the buffer were drawn, with those two as
schematics; such figures name their run. **Extracted macro** means the assembled macro's own
extraction, which holds the wiring between the blocks (section 7.6). **Schematic** means the hand-written netlist
alone. **Model** means the Verilog-A model, fitted at each corner from block benches on the
extracted blocks.

Each extraction is Magic's, with the fill folded into the nets and each transistor's exactly
parallel single fingers merged back into the drawn device, every wiring capacitor kept (`make
extracted`, py/foldfloat.py and py/mergefingers.py). The kit's model gives 20 single fingers 36 % more gate
capacitance and a seventh of the gate resistance of the drawn device (section 6.4).

Every run is named by its command. "The sign-off run" is `signoff run signoff/jeldix.toml` on the
merged extraction. The committed plots and tables come from such a run on this circuit, within
`bash .ci/run` on a clean clone of ee12a22 (SIGNOFF PASS, spec check 987 s), and `make check` redraws them. doc/runs.md names
the run.

## 2 Pins

The macro's pins are listed below with their levels.

| pin | direction | level | notes |
|---|---|---|---|
| rf | in | RF 6.0-8.5 GHz from 50 ohm, -30 dBm in the gain figures | AC-coupled inside (Crf, 4 pF), so no DC may be applied. The RF return loss is at least 14.8 dB over the band (section 4.1). A signal at the IF frequency passes to ifout (section 6.2). |
| lo | in | LO 5.35-7.85 GHz (RF - 650 MHz, low side), 4 dBm from 50 ohm | AC-coupled inside (Clo, 4 pF), so no DC may be applied. The gain is characterised at 4 dBm only. |
| ifout | out | 650 MHz IF into a 50 ohm load | AC-coupled inside (30 pF). The LO also leaks here (section 6.1). |
| en | in | static CMOS, vdd for on and vss for sleep | It drives a few fF of inverter gates. The benches drive it through 1 kohm with 100 ps edges. |
| iref | in (sunk) | 50 uA into the pin from a source with compliance | The pin sits at one nMOS gate-source voltage and takes no current in sleep (see below). |
| vdd | supply | 1.08-1.32 V | One supply serves the whole macro. |
| vss | ground | 0 V | Substrate and ground of the macro. Every one of its 20 vss pins must be connected (sections 7.2 and 7.6). |

With 50 uA the iref pin sits at 0.51 V (ff_cold) to 0.64 V (ss_hot) (the sign-off run's sp
benches, extracted core). The reference source must comply above that. The benches' pMOS mirror
keeps 98 % of 50 uA up to 0.69 V at ss_cold and 0.75 V at ss_hot.

## 3 Operating conditions

The macro is specified and characterised over the conditions below.

| quantity | range | characterised at |
|---|---|---|
| supply vdd | 1.08-1.32 V | 1.08 V (ss), 1.2 V (tt), 1.32 V (ff) |
| junction temperature | -40 to 105 C | -40 C and 105 C at ss and ff, 25 C at tt |
| process | the kit's tt, ss and ff MOS corners | slow corners with worst-case resistors and capacitors, fast ones with best-case |
| RF | 6.0-8.5 GHz, 50 ohm source | 6.0, 6.5, 7.0, 7.5, 8.0 and 8.5 GHz at -30 dBm |
| LO | RF - 650 MHz, 4 dBm, 50 ohm source | 4 dBm only |
| IF load | 50 ohm | 50 ohm |

The corners are named as follows. tt is the tt process at 1.2 V and 25 C. ss_hot and ss_cold are
the ss process at 1.08 V, at 105 C and -40 C. ff_hot and ff_cold are the ff process at 1.32 V, at
105 C and -40 C.

The crossings between them were run outside the sign-off by `make crossings`. They are fast and
hot at 1.08 V, and slow transistors with best-case passives and fast ones with worst-case
passives, at both temperatures. No block stops working and no row is missed there
(doc/crossings.md).

## 4 Characteristics

### 4.1 Sign-off rows at each corner

The table below gives the worst figure of each sign-off row at each corner, the worst of all and
where it was found. The worst is taken over the row's RF frequencies and, for the mismatch rows,
over the eight fixed-seed samples at tt. "extracted core, bias, buffer" means the three drawn
blocks from their extracted layouts with the lines and the leads as schematics. Rows held at tt only show "-" at the other
corners, and a stretch row gates nothing. The table is generated by `make datasheet`
(py/rowtable.py) from the sign-off run's spec/values.csv.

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

### 4.2 Further figures

The figures below come from the sign-off run unless they name another run.

| quantity | figure | where, from |
|---|---|---|
| conversion gain at 7.0 GHz | 7.93 dB at tt; 5.39 dB (ss_hot) to 9.56 dB (ff_cold) | cg bench, extracted |
| conversion gain over the band | 3.97 dB (ss_hot, 8.5 GHz) to 9.59 dB (ff_cold, 6.5 GHz). It peaks at 6.5 GHz at four corners and at 6.0 GHz at ss_hot (5.68 dB, against 5.67 dB at 6.5 GHz), and at every corner falls toward 8.5 GHz. | cg bench, extracted (cg_band.png) |
| gain spread under mismatch | 7.85 to 8.31 dB at 7 GHz, tt, 8 fixed-seed samples | cg bench, extracted |
| the cells' rest current under mismatch | 1.41-1.60 mA a cell over 8 fixed-seed samples at tt (-6.2 % to +6.5 % of the 1.5 mA that the bias sets). The largest less the smallest cell is 0.8-3.9 % of 1.5 mA in each sample. | `make mismatch` (benches/rest.sp), extracted core, before the bias block and the buffer were drawn |
| supply power in operation | 14.4-15.6 mW at tt; 11.2 mW (ss_cold, 6.0 GHz) to 19.0 mW (ff_hot, 8.5 GHz) | cg bench, extracted, delivered into vdd with RF and LO applied |
| sleep current (vdd and iref) | 0.61 uA worst (ff_hot); 0.005 uA at tt | pd bench, extracted, mean of the last 200 ns of 2 us |
| wake-up to 2 % of settled | 304 ns at tt; 379 ns worst (ss_cold) | wake bench, extracted |
| RF return loss, 6.0-8.5 GHz | 14.8 dB worst (ff_hot); 18.7 dB at tt | sp bench, extracted |
| LO-to-RF isolation, 5.35-7.85 GHz | 29.6 dB worst (ss_cold); 34.0 dB at tt; 33.2 dB worst over 8 mismatch samples at tt | sp bench, extracted |
| LO at the IF output | -13.2 dBm worst (ff_cold, RF 6.0 GHz, LO 5.35 GHz, where the IF is -20.7 dBm); -20.3 dBm at 7 GHz, tt, against an IF of -22.1 dBm | cg bench (lo_ifout_dbm in each cg run's post.log), extracted |
| RF-to-IF feedthrough at 650 MHz | +6.6 dB at tt; +4.5 dB (ss_hot) to +7.8 dB (ff_cold), about as large as the conversion gain (section 6.2) | `make feedthrough`, extracted core, before the bias block and the buffer were drawn |
| IF node impedance at 650 MHz | 202.4 ohm at tt; 192.7 ohm (ff_hot) to 209.2 ohm (ss_cold), with the buffer's schematic; 222.5 ohm at tt with all three blocks extracted | `signoff run signoff/jeldix_core.toml`, row core_zif, on Magic's extraction with the RF fingers one by one; `signoff sim signoff/jeldix.toml ifnode --corner tt`, extracted (section 7.5) |
| IF bandwidth (the IF node's -3 dB edges) | 470-867 MHz at tt, peak at 642 MHz. The edges fall inside the 499.2 MHz channel's 400-900 MHz by 70 and 33 MHz. | benches/ifnode.sp (`signoff sim signoff/jeldix.toml ifnode --corner tt`), extracted |
| stability of the feedback | The ring after a kick falls 42.8 dB from 0.2-1.2 ns to 4-5 ns (worst, ss_cold) and at least 94.0 dB by 14-15 ns. No ring grows. | stab bench, extracted |
| input 1 dB compression at 7.0 GHz | -8.3 dBm at tt; -9.0 dBm worst (ss_cold). The model's figure only: at 7.0 GHz, tt, the transistors compress by 1 dB at a lower RF level than the model (cg bench swept in RF power, extracted), so it is no bound on the macro's compression. | model bench, **model** |
| model against transistors, conversion gain | 0.37-0.54 dB low at 7.0 GHz at every corner (the row; 7.0 GHz is outside the fit); at the fitted points from -0.70 dB (ff_cold, 6.5 GHz) to +1.26 dB (ss_cold, 8.5 GHz) (section 8.3) | model bench (model_band.csv of each corner) against the cg benches, **model** against the extracted blocks |
| single-sideband noise figure at 7.0 GHz, tt | 13.9 dB +/- 1.0 dB, **estimate from .noise** (section 6.3) | `make noise`, extracted core, before the bias block and the buffer were drawn |
| core area | 461.1 x 128 um = 59,021 um2 (bounding box) | layout/core.py, `signoff run signoff/jeldix_core.toml` |
| macro area | 809.5 x 128 um = 103,620 um2 (bounding box; goal 0.1 mm2, missed, section 7.6) | layout/macro.py, `signoff run signoff/jeldix_macro.toml` |

The IF node's edges lie inside the UWB channel because the fill under Cc and the spirals' ends
added capacitance at the IF node, and Z_IF was held at 200 ohm for the gain (design notes 75 and
80). With the buffer extracted the node peaks at 642 MHz rather than 618 MHz, since the kit's
post-layout model takes about 0.14 pF off the follower's input (section 7.5). The IF buffer alone
gives -2.54 dB from its gate into 50 ohm at 7.25 mA (extracted, `signoff sim
signoff/jeldix.toml ifbuf --corner tt`). The bias map puts M1's gate at 0.72 V with
its drain at 0.13 V and 1.5 mA a cell at rest (schematic, `make biasmap`, doc/biasmap.png).

### 4.3 Curves

![Conversion gain against RF at every corner](cg_band.png)

Conversion gain against RF frequency at each corner, with RF at -30 dBm, LO at 4 dBm and the IF
into 50 ohm. Extracted core, drawn by py/plot_cg.py from the sign-off run (`make datasheet`).

![S11 and LO-to-RF isolation](sp_band.png)

RF return loss and LO-to-RF isolation against frequency by .ac at each corner, with the LO port
at DC bias. Extracted core, drawn by py/plot_datasheet.py from the sign-off run's sp benches.

![Wake-up](wake.png)

Wake-up at the slowest corner, showing the supply current and the cells' gate biases from en
rising, with RF and LO idle. Extracted core, drawn by py/plot_datasheet.py from the sign-off run's
wake benches.

![Model against transistors](model_band.png)

The Verilog-A model's conversion gain against RF at each corner (lines, model) over the
transistors' cg_band figures (markers, extracted core), and the model's output power against RF
power at 7.0 GHz with its input 1 dB compression point (model). Drawn by py/plot_datasheet.py from
the sign-off run's model and cg benches.

## 5 Feedback inductors

Lp1 is 2 nH and Lp2 0.5 nH. benches/feedback.sp drives one cell at its DC bias from 50 ohm into
50 ohm in four cases (`signoff sim signoff/jeldix.toml feedback --corner tt --schematic`, schematic cell,
without the leads). The cell's gain in each case is given below.

| cell gain (dB) | 6.0 GHz | 7.0 GHz | 8.5 GHz |
|---|---|---|---|
| Lp1 and Lp2 | -2.71 | -2.75 | -2.83 |
| Lp1 only | -2.79 | -2.87 | -2.99 |
| Lp2 only | -3.07 | -3.28 | -3.65 |
| neither | -3.12 | -3.35 | -3.73 |
| lift, both against neither | +0.41 | +0.59 | +0.90 |

The lift grows with frequency, as Kim's section 2.3 predicts. At DC bias most of it is Lp1's,
because M1's triode conductance holds the joint and leaves Lp2 little to act on. With Lp1 = 3 nH
and Lp2 = 1 nH, the values before the leads were budgeted, the lift was 0.58, 0.82 and 1.19 dB.

![Feedback bench](feedback.png)

Cell gain against frequency in the four cases. Schematic cell, drawn by py/plot_feedback.py from
the feedback bench above.

Under the LO, Lp2 was swept from 0.5 to 2 nH on the extracted core with the leads in place, at tt
and ss_hot over the band (`make lp2`, py/lp2sweep.py). The conversion gain at each point is given
below in dB. The band's weakest point is ss_hot at 8.5 GHz for every value, and the value kept is
the one that lifts it most.

| Lp2 (nH) | corner | 6.0 GHz | 6.5 GHz | 7.0 GHz | 7.5 GHz | 8.0 GHz | 8.5 GHz |
|---|---|---|---|---|---|---|---|
| 0.50 | tt | 6.98 | 7.15 | 7.03 | 6.75 | 6.42 | 5.99 |
| 0.50 | ss_hot | 4.69 | 4.70 | 4.47 | 4.11 | 3.68 | 3.17 |
| 0.75 | tt | 6.90 | 7.01 | 6.79 | 6.47 | 6.09 | 5.56 |
| 0.75 | ss_hot | 4.56 | 4.50 | 4.19 | 3.78 | 3.27 | 2.64 |
| 1.00 | tt | 6.83 | 6.84 | 6.56 | 6.20 | 5.74 | 5.05 |
| 1.00 | ss_hot | 4.44 | 4.29 | 3.93 | 3.46 | 2.84 | 2.04 |
| 1.25 | tt | 6.75 | 6.68 | 6.37 | 5.93 | 5.33 | 4.48 |
| 1.25 | ss_hot | 4.32 | 4.10 | 3.67 | 3.10 | 2.34 | 1.37 |
| 1.50 | tt | 6.67 | 6.55 | 6.15 | 5.57 | 4.84 | 3.91 |
| 1.50 | ss_hot | 4.21 | 3.90 | 3.37 | 2.65 | 1.75 | 0.71 |
| 1.75 | tt | 6.60 | 6.37 | 5.82 | 5.12 | 4.33 | 3.44 |
| 1.75 | ss_hot | 4.08 | 3.64 | 2.96 | 2.13 | 1.18 | 0.20 |
| 2.00 | tt | 6.49 | 6.11 | 5.41 | 4.63 | 3.88 | 3.10 |
| 2.00 | ss_hot | 3.89 | 3.28 | 2.47 | 1.59 | 0.67 | -0.14 |

The weakest point falls from 3.17 dB at 0.5 nH to -0.14 dB at 2 nH, so 0.5 nH is kept. Note that
the gain still rises toward the lower end of the sweep. The two joint leads already hold 0.3 nH,
and a smaller Lp2 was not run. Before the leads and the spirals' capacitance were budgeted, runs
at tt on the finger-by-finger netlist had 1.5 nH lift the band's weakest point, which was then at
6.0 GHz (6.85 dB against 6.47 dB at 1 nH). Lp1 came down from 3 to 2 nH because the spiral's own
capacitance and its lead pulled its resonance with M2's gate to about 9 GHz, where the LO drove
M2's gate past 2 V at ss_cold. At 2 nH the resonance lies near 11 GHz and still leaves M2's gate
past the kit's 1.6 V rating at the top of the band (section 9).

## 6 Special cases

### 6.1 LO at the IF output

The cg bench prints the LO line at ifout into the 50 ohm load (lo_ifout_dbm). Over the band and
the five corners of the sign-off run, the worst is -13.2 dBm at ff_cold with RF 6.0 GHz and LO
5.35 GHz, where the IF is -20.7 dBm. At 7 GHz, tt, the LO line is -20.3 dBm against an IF of
-22.1 dBm (extracted). The LO leak lies above the IF, so a receiver that follows needs the
low-pass filtering that an IF stage normally has.

### 6.2 RF-to-IF feedthrough

An RF signal at the IF frequency passes straight to ifout. An RF tone at 650 MHz and -30 dBm from
50 ohm, with the LO on at 6.35 GHz and 4 dBm (the LO that receives RF 7 GHz), reaches ifout with
+6.6 dB of gain at tt and +4.5 dB (ss_hot) to +7.8 dB (ff_cold) over the five corners (`make
feedthrough`, extracted core). That is about as much as the conversion gain. The table with its
runs is doc/feedthrough.md, generated by py/feedthrough.py. An interferer at 650 MHz at the RF pin
is not rejected, so a system that meets one there needs a high-pass ahead of the RF port. The
model has no such path (section 8.2).

### 6.3 Noise figure, estimate from .noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The estimate
(`make noise`, benches/noise.sp and py/noise.py) therefore freezes the LO at 16 phases over one LO
period (LO 6.35 GHz, 4 dBm, for RF 7.0 GHz at tt). At each phase every M2 gate is held at the
voltage that a transient with the LO alone gives it at that instant, and .noise finds the output
noise density at ifout at 650 MHz. For white device noise modulated by the LO, the average of
these densities is the time-averaged density.

The average is referred to the input through the power gains by which the 50 ohm RF source
reaches ifout, each from a transient of the cg deck. These are the signal (7.03 dB conversion
gain), the image sideband (6.65 dB, with the LO above the RF) and the direct path at 650 MHz
(+6.61 dB, section 6.2), so that F = (N_mixer + kT0 (G + G_image + G_direct)) / (kT0 G).

The result is **13.9 dB single sideband, +/- 1.0 dB** at RF 7.0 GHz, tt (extracted core, `make
noise`, build/noise/noise.txt). Without the direct path it would be 13.7 dB. The uncertainty is
the method's error on the one source whose answer is known. The frozen phases read the RF
source's own noise at ifout as 11.4 kT0R, where the three transient gains give 14.2 kT0R (signal
5.04 + image 4.62 + direct 4.58), which is 0.96 dB low. Scaling the mixer's own noise by that
ratio would give 14.8 dB.

The method leaves out three things. The upstream sources at 7.0 and 5.7 GHz (the gate lines'
losses, the lines' terminations and M1's gate resistance) reach the IF by conversion, and the
frozen-phase .noise, run at 650 MHz, sees them only at 650 MHz. Noise folded from the LO's
harmonics through the cells' reactive paths is not seen, and neither is the correlation between
sidebands. The kit's rppd was first shown to make thermal noise in .noise (one resistor within
1e-5 of 4kTR, tests/cases/rppd_noise.sp). Only tt was run.

On signoff's finger-by-finger extraction of the earlier core, before the leads, the spirals'
capacitance and the fill, the same method gave 11.9 +/- 2.2 dB, against 13.7 +/- 2.0 dB merged
then. Single fingers carry a seventh of the drawn device's gate resistance, and the three M1s'
gate and substrate resistances make most of the difference (a single-phase breakdown of the
.noise contributions at tt).

### 6.4 RF transistors finger by finger

signoff's own extraction simulates each RF transistor as 20 single-finger instances. The kit's
model adds length to a device under three fingers and a gate-resistance offset per instance. M1 at
its rest point therefore reads 86.6 fF and 6.0 ohm of gate resistance at 7 GHz that way, against
63.6 fF and 43.5 ohm as the drawn 20-finger device (benches/fingers.sp, `signoff sim
signoff/jeldix.toml fingers --corner tt`, a series R-C from the gate admittance). Every row here
is simulated with the fingers merged. The table below compares the two netlists at tt (`make
dr21`, build/dr21/dr21.md, the cg and sp benches on the final circuit with the leads and the fill,
extracted core, all wiring capacitors the same).

| figure at tt | fingers (20 x 1 a device) | merged (1 x 20), as signed off | merged - fingers |
|---|---|---|---|
| cg at 6.0 GHz | 7.32 dB | 6.98 dB | -0.34 dB |
| cg at 7.0 GHz | 7.64 dB | 7.03 dB | -0.61 dB |
| cg at 8.5 GHz | 6.46 dB | 5.99 dB | -0.46 dB |
| rl_rf | 26.90 dB | 18.69 dB | -8.22 dB |
| iso_lo_rf | 29.72 dB | 33.95 dB | +4.23 dB |

No row flips between the two. The merged device reads 0.3-0.6 dB less gain, 8.2 dB less return
loss and 4.2 dB more isolation. The return loss stays 10.7 dB above its row's limit, and the cause
of its drop was not separated. On the earlier core, before the leads, the spirals' capacitance and
the fill, the stab bench at tt read ring_decay 65.4 dB finger by finger against 61.4 dB merged, and
the noise estimate 11.9 +/- 2.2 dB against 13.7 +/- 2.0 dB. Neither was rerun finger by finger on
the final circuit.

## 7 Layout

### 7.1 Core and lead budgets

![The drawn core](core.png)

The drawn core, 461.1 x 128 um, shown without its fill (layout/plot.py from
build/gds/jeldix_core.gds, `make layout-png`).

The drawn core is 461.1 x 128 um (59,021 um2) inside a prBoundary at its origin. Its RF, LO, joint
and drain-line pins are on TopMetal2, 3 um wide and 2.5 um deep, on the north and south edges. Its
bias and enable pins are on Metal4 on the west edge. Each cell k owns a 46 um window with the same
pins in the same order, vss, lo_k, g2_k, dl_k, s2_k and d1_k on the north edge and vss and g1_k on
the south edge. The two ends of each feedback inductor are neighbours, 5.2 um apart (lo_k and g2_k
for Lp1, s2_k and d1_k for Lp2), and the gate-line and drain-line sections run between the same
pins of neighbouring windows. The LEF abstract (build/lef/jeldix_core.lef, written by `make layout`
with layout/lef.py and judged by signoff's lef check) carries every pin on its own metal and
obstructions over the rest of the boundary.

Every figure of this datasheet was simulated with a lead on each core pin but vss. The lead is a
TopMetal2 run lumped as a pi, with its inductance and its metal's resistance in series and half its
capacitance to vss at each end (ip/leads.sp). The table below lists each pin with what connects
there and the lead that the figures include, which is the budget that an assembly must hold. It is
generated by py/pintable.py from build/gds/jeldix_core.gds and ip/leads.sp (`make datasheet`).

<!-- pintable: begin -->
| pin | layer | edge | position (um) | connects to | lead L (nH) | lead C (fF) |
|---|---|---|---|---|---|---|
| lo | TopMetal2 | N | 146.4 | macro pin lo | 0.15 | 15 |
| loa | TopMetal2 | N | 204.7 | Ll0 0.6 nH | 0.15 | 15 |
| lo_1 | TopMetal2 | N | 230.2 | Ll0 0.6 nH, Ll1 1.2 nH, Lp1_1 2 nH | 0.15 | 15 |
| g2_1 | TopMetal2 | N | 235.4 | Lp1_1 2 nH | 0.15 | 15 |
| dl_1 | TopMetal2 | N | 242.9 | Ld1 1 nH, Lch 35 nH | 0.15 | 15 |
| s2_1 | TopMetal2 | N | 248.7 | Lp2_1 0.5 nH | 0.15 | 15 |
| d1_1 | TopMetal2 | N | 253.9 | Lp2_1 0.5 nH | 0.15 | 15 |
| lo_2 | TopMetal2 | N | 276.2 | Ll1 1.2 nH, Ll2 1.2 nH, Lp1_2 2 nH | 0.15 | 15 |
| g2_2 | TopMetal2 | N | 281.4 | Lp1_2 2 nH | 0.15 | 15 |
| dl_2 | TopMetal2 | N | 289.0 | Ld1 1 nH, Ld2 1 nH | 0.15 | 15 |
| s2_2 | TopMetal2 | N | 294.6 | Lp2_2 0.5 nH | 0.15 | 15 |
| d1_2 | TopMetal2 | N | 299.9 | Lp2_2 0.5 nH | 0.15 | 15 |
| lo_3 | TopMetal2 | N | 322.2 | Ll2 1.2 nH, Ll3 0.6 nH, Lp1_3 2 nH | 0.15 | 15 |
| g2_3 | TopMetal2 | N | 327.4 | Lp1_3 2 nH | 0.15 | 15 |
| dl_3 | TopMetal2 | N | 335.0 | Ld2 1 nH, Ld3 0.5 nH | 0.15 | 15 |
| s2_3 | TopMetal2 | N | 340.6 | Lp2_3 0.5 nH | 0.15 | 15 |
| d1_3 | TopMetal2 | N | 345.9 | Lp2_3 0.5 nH | 0.15 | 15 |
| dle | TopMetal2 | N | 358.7 | Ld3 0.5 nH | 0.15 | 15 |
| lot | TopMetal2 | N | 385.2 | Ll3 0.6 nH | 0.15 | 15 |
| rf | TopMetal2 | S | 146.4 | macro pin rf | 0.15 | 15 |
| rfa | TopMetal2 | S | 204.7 | Lg0 0.6 nH | 0.15 | 15 |
| g1_1 | TopMetal2 | S | 235.0 | Lg0 0.6 nH, Lg1 1.2 nH | 0.15 | 15 |
| g1_2 | TopMetal2 | S | 281.0 | Lg1 1.2 nH, Lg2 1.2 nH | 0.15 | 15 |
| g1_3 | TopMetal2 | S | 327.0 | Lg2 1.2 nH, Lg3 0.6 nH | 0.15 | 15 |
| rft | TopMetal2 | S | 385.2 | Lg3 0.6 nH | 0.15 | 15 |
| vgg1 | Metal4 | W | 6.0 | jeldix_bias vgg1 | 0.10 | 10 |
| en | Metal4 | W | 44.8 | macro pin en; jeldix_bias en; jeldix_ifbuf en | 0.15 | 15 |
| vdd | Metal4 | W | 52.6 | macro pin vdd; Lch 35 nH; jeldix_bias vdd; jeldix_ifbuf vdd | 0.15 | 15 |
| vbg | Metal4 | W | 91.9 | jeldix_bias vbg | 0.10 | 10 |
| vgg2 | Metal4 | W | 122.0 | jeldix_bias vgg2 | 0.10 | 10 |
| ifb | TopMetal2 | W | 123.3 | jeldix_ifbuf ifb | 0.15 | 15 |
| vss (19 pins) | Metal2, TopMetal2 | N, S, W | 141.4, 151.4, 214.4, 260.4, 306.4, 352.4, 380.2, 390.2, 459.1, 141.4, 151.4, 214.4, 260.4, 306.4, 352.4, 380.2, 390.2, 459.1, 63.0 | macro pin vss | none (ideal) | none |
<!-- pintable: end -->

The budget is 0.15 nH and 15 fF a pin (about 150 um of 8 um TopMetal2), and 0.10 nH and 10 fF on
the three bias pins. Longer leads break rows. With 0.20 nH and 20 fF on every pin, cg at 8.5 GHz
stopped with M2's gate resonating with Lp1 and its lead near the LO band, and with 0.65 nH on the
LO taps it read -7.3 dB (design notes 72 and 73). A first floorplan estimate puts the 13 spirals
that the north edge feeds (Lp1, Lp2, the LO line, the drain line and the choke, 88-198 um across)
in rows beyond that edge, which gives runs of 250-560 um there. The spirals stay off the macro
(section 7.6), so the chip that places them must hold these budgets, closer than such rows would. Each spiral's own capacitance to the
substrate is part of ind_q10, 13 fF an end at 0.5 nH, 21 fF at 1.2 nH, 28 fF at 2 nH and 36 fF for
the 35 nH choke, which is drawn in 2 um lines (ip/lines.sp gives the geometry and sources).

### 7.2 Ground connection

Every row is signed off with the macro's vss on an ideal ground. In a package each vss pin reaches
the board's ground through a lead, and the common impedance couples the LO into the RF port. The
core's vss leaves through 19 pins. Eighteen are on TopMetal2, one on each side of rf, lo, rft and
lot, one at both long edges in every cell window and past cell 3, and one at each east corner. The
last is on Metal2 on the west edge. A TopMetal1/TopMetal2 mesh ties them to the RF and LO taps' grounds, the
terminations, the cells' straps and the substrate ring. It is made of four TopMetal1 bands along
the core and a TopMetal2 column in every cell window and over the terminations.

The table below gives LO-to-RF isolation and RF return loss at their worst corner with each of the
19 vss pins behind a series lead of the stated inductance and 2 ohm (`make ground`, extracted core;
build/ground/ground.md holds every corner). The leads are taken as identical and uncoupled and the
mesh as ideal, so the 19 leads act as one of a nineteenth of each.

| lead on each vss pin | iso_lo_rf, worst (dB) | rl_rf, worst (dB) |
|---|---|---|
| ideal ground | 29.59 (ss_cold) | 14.84 (ff_hot) |
| 0 pH + 2 ohm | 29.36 (ss_cold) | 14.85 (ff_hot) |
| 100 pH + 2 ohm | 29.86 (ss_cold) | 14.91 (ff_hot) |
| 200 pH + 2 ohm | 30.32 (ss_cold) | 14.98 (ff_hot) |
| 400 pH + 2 ohm | 31.05 (ss_cold) | 15.11 (ff_hot) |
| 800 pH + 2 ohm | 30.96 (ss_cold) | 15.39 (ff_hot) |
| 1600 pH + 2 ohm | 26.14 (tt) | 16.02 (ff_hot) |

Both rows (iso_lo_rf at least 20 dB, rl_rf at least 8 dB) hold at every corner with each vss pin
behind up to 1.6 nH and 2 ohm, the largest lead run. Every vss pin must be connected, since fewer
pins raise the lead that the macro sees in proportion. With the single vss pin of the earlier
layout the largest such lead was 150 pH + 2 ohm (18.63 dB at ss_hot behind 200 pH + 2 ohm).

### 7.3 Fill and density

The core carries its own fill, drawn by the kit's filler in `make layout` (layout/fill.py). Every
layer is kept off the cells, and TopMetal1 and TopMetal2 are kept off the RF, LO and joint runs
and the taps. Metal5 is not filled, since the MIM plates already hold it at 49.5 %. The filled
core carries the kit's NoMetFiller layer over its boundary, so that fill at chip level adds no
metal over it. The kit's density deck, as signoff runs it (`density = true` in
signoff/jeldix_core.toml), finds every rule met. The densities are listed below (the kit's
run_drc.py --density_only on build/gds/jeldix_core.gds and on the unfilled copy).

| layer | rule (%) | unfilled | filled |
|---|---|---|---|
| Activ | 35-55 | 10.3 | 44.1 |
| GatPoly | at least 15 | 0.13 | 20.6 |
| Metal1 | 35-60 | 10.3 | 46.7 |
| Metal2 | 35-60 | 10.3 | 46.6 |
| Metal3 | 35-60 | 1.7 | 38.9 |
| Metal4 | 35-60 | 2.2 | 36.1 |
| Metal5 | 35-60 | 49.5 | 49.5 |
| TopMetal1 | 25-70 | 50.6 | 55.3 |
| TopMetal2 | 25-70 | 9.1 | 36.1 |

The extraction that every row simulates holds the fill's capacitance. Magic's own netlist of the
filled GDS does not, because it reads the fill as types that carry no capacitance yet shield the
wiring under them (390 fF of wiring against 690 fF unfilled). `make extracted` therefore extracts
a copy with the metal fill drawn as floating metal and folds its 8,543 floating nets into the
capacitances between the circuit's nets (py/foldfloat.py, exact for a network of capacitors).
Activ and GatPoly fill are not in that copy. The fill's effect at tt on the final circuit is shown
below (`make dr19`, the same extraction of the unfilled core against the filled one, fingers
merged, with the leads).

| figure at tt | unfilled | filled, as signed off |
|---|---|---|
| cg at 6.0 / 7.0 / 8.5 GHz | 7.33 / 7.38 / 6.28 dB | 6.98 / 7.03 / 5.99 dB |
| rl_rf | 21.17 dB | 18.69 dB |
| iso_lo_rf | 34.04 dB | 33.95 dB |

Most of the loss is the Metal1-4 fill under the MIM bottom plates that carry signals. It adds
145 fF to ifn (under Cc), 32 fF to rfa and 31 fF to loa. Keeping Metal4 fill out from under them
would take Metal4 under its 35 % minimum, so the IF node and the line taps were retuned with the
fill in place.

### 7.4 Gate parasitics of the three cells

The three cells are drawn alike and fed alike, so their gates see the same wiring. The table below
gives each gate's capacitance to the drain line, to its own drain tap, to ifn, to ifb, to its own
gate line (for g2 the LO line, lo_k), to the other line, and in all. It is printed by `python3
py/coupling.py build/folded/jeldix_core.spice`, the extraction of the filled core that every row
simulates, before its fingers are merged (tests/test_coupling.py). ifn is cell 1's own drain tap,
so its column is not compared. A difference under 0.05 fF is judged absolutely, and a larger one
against 10 % of the larger value.

| gate | cell | drain line (fF) | own tap (fF) | ifn (fF) | ifb (fF) | own line (fF) | other line (fF) | total (fF) |
|---|---|---|---|---|---|---|---|---|
| g1 | 1 | 0.006 | 0.006 | 0.006 | 0.000 | 0.001 | 0.012 | 17.872 |
| g1 | 2 | 0.002 | 0.002 | 0.000 | 0.000 | 0.001 | 0.012 | 17.774 |
| g1 | 3 | 0.002 | 0.002 | 0.000 | 0.000 | 0.001 | 0.012 | 17.752 |
| g1 | spread | < 0.05 fF | < 0.05 fF | - | < 0.05 fF | < 0.05 fF | < 0.05 fF | 0.7 % |
| g2 | 1 | 3.522 | 3.522 | 3.522 | 0.000 | 1.068 | 0.012 | 12.778 |
| g2 | 2 | 3.526 | 3.526 | 0.000 | 0.000 | 1.062 | 0.012 | 12.849 |
| g2 | 3 | 3.516 | 3.516 | 0.000 | 0.000 | 1.064 | 0.012 | 12.834 |
| g2 | spread | 0.3 % | 0.3 % | - | < 0.05 fF | 0.5 % | < 0.05 fF | 0.6 % |

Every compared column agrees within 0.7 %. On the earlier layout, with one vss pin and ifn on runs
beside cell 1's gate columns, g2_1 saw 4.57 fF of the drain line against 3.30 fF for cells 2 and 3
(27.8 %), and g1_1 0.52 fF of ifn against 0.002 fF (the same command on its unfilled extraction).
ifn now reaches dl_1 on Metal4 under the LO ground band, and cells 2 and 3 carry the same stub.

### 7.5 Bias block and IF buffer

Both blocks are drawn by short klayout.db scripts with the kit's PCells (layout/bias.py,
layout/ifbuf.py), filled by the kit's filler and signed off alone, each on its own merged
extraction with one row of its own at tt, ss_cold and ff_hot (signoff/jeldix_bias.toml,
signoff/jeldix_ifbuf.toml). The table below gives their size and their rows' figures from
`signoff run` on each configuration (extracted) and from `signoff sim CONFIG BENCH --corner
tt,ss_cold,ff_hot --schematic` (schematic).

| block | size (um) | row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|---|
| jeldix_bias | 48.4 x 96.1 | bias_icell, rest current set in a copy of the cell (mA) | 1.275-1.725 | 1.540 | 1.425 | 1.659 | extracted |
| | | | | 1.540 | 1.425 | 1.659 | schematic |
| jeldix_ifbuf | 275.0 x 128.0 | ifbuf_gain, ifb to 50 ohm at 650 MHz (dB) | at least -3.07 | -2.539 | -2.350 | -2.795 | extracted |
| | | | | -2.519 | -2.335 | -2.771 | schematic |

In the bias block the replica M1r and M2r are drawn as the cell's devices are (2 um fingers,
0.13 um, the same orientation) with a dummy finger at each end. Mref and Mn1 are common centroid
(ABBA) under their cascodes (2 x 2), and the pMOS mirror is 16 units of five fingers in a 4 x 4
grid, every device's units point-symmetric about its centre. Its pins are on Metal3 on the east
and west edges, iref on Metal4 on the south edge.

In the buffer the follower (600 fingers) and the sink (700) are rows of one PCell each with a dummy
at both ends, the switch two rows of 50. The transistors sit in one substrate tie ring, split by a
tie column between XCG and the arrays, so that no part of the arrays' N+Activ is more than 18.7 um
from a tie (the kit's LU.b: at most 20 um from any part of N+Activ outside NWell; the geometry of
layout/ifbuf.py). Cout is four equal cap_cmim units of 80.84 x 61.8 um
(4,996 um2 each, 30.0 pF in all), bottom plates on ifout. The 2 pF on the switch's gate is an nMOS
capacitor (w = 160 um, l = 1 um), read at 2.02 pF at tt from `make xcg`. The block's width is set
by the kit's Metal5 density maximum (60 %): Cout's bottom plates cover about 20,500 um2, so the
block can be no narrower than about 268 um at 128 um. At 275 um Metal5 is at 58.4 %.

When the buffer went from its schematic to its extraction, cg at 7 GHz at tt rose from 7.06 to
7.93 dB (`signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9`, the core extracted, the
bias block schematic). The kit's model leaves out part of the gate's fringe and overlap charge on
an extracted device (pre_layout=0), which takes about 0.14 pF off the follower's input as the IF
node sees it, so the node's peak moves from 618 to 642 MHz and its impedance at 650 MHz from 202
to 222 ohm (`signoff sim ... ifnode --corner tt`). With pre_layout=1 on the follower alone the same
run reads 6.90 dB. The IF tuning therefore depends on the follower's input capacitance by about
1 dB at tt (design notes).

### 7.6 Macro

![The macro](macro.png)

The macro, 809.5 x 128 um, shown without its fill (layout/plot.py from the unfilled copy of
build/gds/jeldix_macro.gds, `make layout-png`). West to east: the IF buffer, the bias block, the
core.

layout/macro.py places the three filled blocks from y = 0, west to east the buffer, the bias block
and the core, with a routing gap between each pair (13.6 and 11.4 um). Each gap holds one vertical
Metal2 track a net, reached from each block's pin on that pin's own metal. ifb runs on TopMetal2
straight from the core's west pin over the bias block into the buffer's east pin. The macro is
filled again, so that the gaps meet the density rules, and its LEF is written from it (never
committed). signoff/jeldix_macro.toml lists the macro alone and checks DRC, density, LVS against
ip/macro.sp, the extraction, the LEF, and one row on the extracted macro with the spirals and the
budgeted leads as subcircuits (benches/macro_cg.sp).

| figure | value | run |
|---|---|---|
| bounding box | 809.5 x 128.0 um = 0.1036 mm2 | layout/macro.py, `make macro` |
| macro_cg_7g at tt / ss_hot / ff_cold (limit at least -3 dB) | 7.96 / 5.42 / 9.59 dB | `signoff run signoff/jeldix_macro.toml`, extracted macro |

The plan's goal for the bounding box, 0.1 mm2, is missed by 3.6 %. The buffer's floor of about
268 um (section 7.5) with the core's 461.1 um and the bias block's 48.4 um leaves about 3 um for
both gaps, where the tracks need 25 um. The plan's budget of about 0.03 mm2 for the buffer did not
count the density maximum.

The macro's pins are listed below with what each connects to and the lead that every figure of
this datasheet includes beyond it. It is generated by py/pintable.py --macro from
build/gds/jeldix_macro.gds and ip/ (`make datasheet`). ifout and iref are the buffer's and the bias
block's own pins, whose leads are the chip's. The vss pins are the core's nineteen and one at the
foot of the gap tracks.

<!-- macropins: begin -->
| pin | layer | edge | position (um) | connects to | lead L (nH) | lead C (fF) |
|---|---|---|---|---|---|---|
| vdd | Metal2 | N | 285.6 | macro pin vdd; Lch 35 nH; jeldix_bias vdd; jeldix_ifbuf vdd | 0.15 | 15 |
| lo | TopMetal2 | N | 494.8 | macro pin lo | 0.15 | 15 |
| loa | TopMetal2 | N | 553.1 | Ll0 0.6 nH | 0.15 | 15 |
| lo_1 | TopMetal2 | N | 578.6 | Ll0 0.6 nH, Ll1 1.2 nH, Lp1_1 2 nH | 0.15 | 15 |
| g2_1 | TopMetal2 | N | 583.8 | Lp1_1 2 nH | 0.15 | 15 |
| dl_1 | TopMetal2 | N | 591.4 | Ld1 1 nH, Lch 35 nH | 0.15 | 15 |
| s2_1 | TopMetal2 | N | 597.0 | Lp2_1 0.5 nH | 0.15 | 15 |
| d1_1 | TopMetal2 | N | 602.2 | Lp2_1 0.5 nH | 0.15 | 15 |
| lo_2 | TopMetal2 | N | 624.6 | Ll1 1.2 nH, Ll2 1.2 nH, Lp1_2 2 nH | 0.15 | 15 |
| g2_2 | TopMetal2 | N | 629.8 | Lp1_2 2 nH | 0.15 | 15 |
| dl_2 | TopMetal2 | N | 637.4 | Ld1 1 nH, Ld2 1 nH | 0.15 | 15 |
| s2_2 | TopMetal2 | N | 643.0 | Lp2_2 0.5 nH | 0.15 | 15 |
| d1_2 | TopMetal2 | N | 648.2 | Lp2_2 0.5 nH | 0.15 | 15 |
| lo_3 | TopMetal2 | N | 670.6 | Ll2 1.2 nH, Ll3 0.6 nH, Lp1_3 2 nH | 0.15 | 15 |
| g2_3 | TopMetal2 | N | 675.8 | Lp1_3 2 nH | 0.15 | 15 |
| dl_3 | TopMetal2 | N | 683.4 | Ld2 1 nH, Ld3 0.5 nH | 0.15 | 15 |
| s2_3 | TopMetal2 | N | 689.0 | Lp2_3 0.5 nH | 0.15 | 15 |
| d1_3 | TopMetal2 | N | 694.2 | Lp2_3 0.5 nH | 0.15 | 15 |
| dle | TopMetal2 | N | 707.1 | Ld3 0.5 nH | 0.15 | 15 |
| lot | TopMetal2 | N | 733.6 | Ll3 0.6 nH | 0.15 | 15 |
| en | Metal2 | S | 277.7 | macro pin en; jeldix_bias en; jeldix_ifbuf en | 0.15 | 15 |
| iref | Metal4 | S | 329.1 | jeldix_bias iref | none | none |
| rf | TopMetal2 | S | 494.8 | macro pin rf | 0.15 | 15 |
| rfa | TopMetal2 | S | 553.1 | Lg0 0.6 nH | 0.15 | 15 |
| g1_1 | TopMetal2 | S | 583.4 | Lg0 0.6 nH, Lg1 1.2 nH | 0.15 | 15 |
| g1_2 | TopMetal2 | S | 629.4 | Lg1 1.2 nH, Lg2 1.2 nH | 0.15 | 15 |
| g1_3 | TopMetal2 | S | 675.4 | Lg2 1.2 nH, Lg3 0.6 nH | 0.15 | 15 |
| rft | TopMetal2 | S | 733.6 | Lg3 0.6 nH | 0.15 | 15 |
| ifout | TopMetal2 | W | 64.0 | jeldix_ifbuf ifout | none | none |
| vss (9 on N) | TopMetal2 | N | 489.8, 499.8, 562.8, 608.8, 654.8, 700.8, 728.6, 738.6, 807.5 | ground | none (ideal) | none |
| vss (10 on S) | Metal2, TopMetal2 | S | 280.8, 489.8, 499.8, 562.8, 608.8, 654.8, 700.8, 728.6, 738.6, 807.5 | ground | none (ideal) | none |
<!-- macropins: end -->

## 8 Using the macro

### 8.1 Transistor-level netlist

The blocks are hand-written subcircuits on the kit's devices. ip/cell.sp and ip/core.sp hold the
drawn core, whose layout `make layout` builds into build/gds/jeldix_core.gds. ip/lines.sp holds
every inductor with the project's inductor model ind_q10, and ip/bias.sp, ip/ifbuf.sp and the top
level ip/jeldix.sp hold the rest. The macro is instantiated as follows.

    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
    .include ip/cell.sp
    .include ip/core.sp
    .include ip/lines.sp
    .include ip/bias.sp
    .include ip/ifbuf.sp
    .include ip/jeldix.sp
    Xmix rf lo ifout en iref vdd vss jeldix

The kit's OSDI models (psp103, r3_cmc, mosvar) must be loaded, which the kit's .spiceinit does. To
simulate the core as drawn, take its extracted netlist with the RF fingers merged in place of
ip/cell.sp and ip/core.sp. `make extracted` writes it to build/merged/jeldix_core.spice, and it is
what `signoff run signoff/jeldix.toml` simulates. benches/cg.sp shows a complete test set-up, with
the sources from 50 ohm, the reference from a pMOS mirror with real compliance, and en through
1 kohm.

### 8.2 Verilog-A model

model/jeldix.va is one continuous-time module, `jeldix(rf, lo, ifout, en, iref, vdd, vss)`, built
from ddt sections and tanh only, for system budgets and long runs. `make model` builds it with
OpenVAF into build/model/jeldix.osdi. The model bench (`signoff sim signoff/jeldix.toml model
--corner CORNER`, py/modelbench.py) fits its parameters at each corner. It writes them to
model_params.csv and to a ready subcircuit, jeldix_model.sp, in its run folder
(build/signoff/jeldix/spec/model/CORNER/ after a sign-off run). That subcircuit defines `jeldix`
with the model's pins, so the same `Xmix rf lo ifout en iref vdd vss jeldix` line takes either
view. It is loaded in ngspice with an `osdi build/model/jeldix.osdi` line in .spiceinit, as
py/modelbench.py does.

The model covers the two ports' input impedance, the gate lines' gain against frequency, and
conversion through a smooth switching function with a limit on the conversion current and on the
buffer's swing. It also covers the IF node's resonance, the buffer's gain and output network, LO
leakage to the RF port and into the IF node, and the wake-up with its supply, sleep and reference
currents.

It does not cover the gain's dependence on LO level (it is fitted at 4 dBm only), noise or
mismatch. It has no RF-to-IF feedthrough at the IF frequency, because its switching function is
odd and an RF tone at 650 MHz gives no IF, while the transistors pass it with +4.5 to +7.8 dB
(section 6.2). It does not follow the band beyond its second-order sections, which are fitted at
6.0, 6.5, 8.0 and 8.5 GHz, nor supply and temperature between the corners.

### 8.3 The model's figures at each corner

The conversion section is fitted through the cells' IF current at 6.0, 6.5, 8.0 and 8.5 GHz only,
by least squares. The worst residual is 0.027-0.089 dB over the corners (cv_res_max in each
corner's model_params.csv of the sign-off run), against a bound of 0.1 dB beyond which the bench
fails. No block bench runs at 7.0 GHz, so the LO amplitude, LO leak,
LO supply current and pumped IF node are interpolated to it from the four points. cg at 7.0 GHz
(the row model_cg_err) and at 7.5 GHz therefore test the model between its fit points. Supply
power, LO at ifout and wake-up are fitted from block benches that measure them, so their agreement
checks the fits and is not independent.

The table below gives the model's figures at each corner beside the transistors' where the model
bench runs both. It is generated by `make datasheet` (py/modeltable.py) from the model and cg
benches of the sign-off run.

<!-- modeltable: begin -->
| corner | cg at 7.0 GHz, model / transistors (dB) | cg_err (dB) | worst band error outside the fit (7, 7.5 GHz), model - transistors (dB) | worst band error at the fitted points (6, 6.5, 8, 8.5 GHz) (dB) | input 1 dB compression, model (dBm) | LO-to-RF isolation, model (dB) | RF return loss, model (dB) | LO at ifout, model / transistors (dBm) | supply power, model / transistors (mW) | wake-up, model / transistors (ns) | sleep current, model (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.50 / 7.93 | 0.43 | -0.43 at 7 GHz | -0.67 at 6.5 GHz | -8.3 | 34.0 | 20.9 | -22.3 / -20.3 | 14.8 / 14.8 | 304 / 304 | 0.005 |
| ss_hot | 5.03 / 5.39 | 0.37 | -0.37 at 7 GHz | +1.11 at 8.5 GHz | -7.1 | 31.6 | 20.9 | -25.8 / -23.9 | 12.2 / 12.2 | 373 / 373 | 0.032 |
| ss_cold | 7.19 / 7.71 | 0.51 | -0.51 at 7 GHz | +1.26 at 8.5 GHz | -9.0 | 29.6 | 20.4 | -24.2 / -22.8 | 11.6 / 11.6 | 378 / 379 | 0.000 |
| ff_hot | 6.96 / 7.33 | 0.37 | -0.37 at 7 GHz | -0.43 at 6.5 GHz | -7.4 | 31.1 | 19.6 | -19.7 / -18.5 | 18.3 / 18.3 | 252 / 252 | 0.614 |
| ff_cold | 9.01 / 9.56 | 0.54 | -0.54 at 7 GHz | -0.70 at 6.5 GHz | -8.8 | 30.3 | 19.8 | -18.5 / -17.3 | 17.9 / 17.9 | 244 / 244 | 0.005 |
<!-- modeltable: end -->

The model's RF return loss comes from its port, a resistance and a capacitance fitted over
6.0-8.5 GHz, so it differs from the transistors' worst over the band (section 4.1). It reads better
by 2.2 dB at tt (20.9 against 18.7 dB) and by 4.8 dB at ff_hot (19.6 against 14.8 dB), as a
parallel R-C fitted over the band does not follow the port's frequency dependence. The cause was
not separated further. Its LO-to-RF isolation is fitted on the LO band. Its conversion gain falls
too little across the band. It reads 0.37-0.98 dB low at 6.0-7.0 GHz and up to 1.26 dB high at
8.5 GHz (1.11 dB at ss_hot, 1.26 dB at ss_cold), where the transistors' gain falls by 1.71 and
1.96 dB from its peak.

## 9 Not characterised

The following are not characterised.

- Noise figure, apart from the estimate from .noise in section 6.3. ngspice has no periodic noise
  analysis.
- Linearity of the transistors. Compression and intercept points come from the model only
  (ip1db_model), and no two-tone or blocker run was made on transistors.
- LO levels other than 4 dBm, IF loads other than 50 ohm, and RF above -10 dBm on transistors.
- Inductors. They have no layout and no electromagnetic simulation, and every inductor is ind_q10
  (1 ohm per nH in series, Q = 10 at 7 GHz, each end's capacitance to the substrate from its
  estimated size). The extraction is capacitance only, so wire inductance and resistance in the
  core (tens of pH on the longest runs) and the ground mesh's own impedance are not simulated.
- The leads between the core's pins and the inductors, the bias block and the buffer. They are
  budgets (a lumped pi a pin, ip/leads.sp), not drawn runs, and have no mutual inductance. The
  bias block, IF buffer and inductors have no layout, and their wiring loads are estimates.
- Antenna rules. The drawn core's DRC was run with the kit's density rules and without its
  antenna rules. The Activ and GatPoly fill are not in the extraction, while its metal fill is.
- Electrostatic discharge, latch-up beyond the kit's tie-spacing rules, ageing, substrate coupling
  from neighbouring blocks, package and bond wires.
- The cells' lifetime under M2's gate stress. At 4 dBm LO, Lp1 and its lead resonate with M2's
  gate near 11 GHz and lift the LO swing there, so M2's gate exceeds the 1.6 V that the kit's
  sg13_lv model card gives for every terminal pair (VGS_MAX to VSB_MAX) at the top of the band at
  every corner (at 8.5 GHz 1.87 V gate to bulk at ss_cold and -1.66 V gate to drain at ff_hot; at
  7.0 GHz still 1.63 V gate to bulk at ss_cold), from runs of a copy of the cg bench that saves
  M2's gate and drain at the core's pins, extracted; at tt on this circuit the gate peaks at
  1.74 V at 8.5 GHz (`signoff sim signoff/jeldix.toml cg --corner tt --at frf=8.5e9` on such a
  copy).
- Mismatch beyond eight fixed-seed samples at tt (cg, supply power, isolation and the cells' rest
  currents).
