# Jeldix review table

One line for each finding of the plan's design review (DR-1 to DR-9) and for each case of the
second review, naming the run or test that shows it handled and its result. Unless a line says
otherwise, figures are from the schematic (the core is not drawn yet), from
`signoff run signoff/jeldix.toml` at the five corners of the locked file (tt; ss_hot, ss_cold at
1.08 V, 105 C and -40 C; ff_hot, ff_cold at 1.32 V), with the benches in benches/.

## First review of the plan (DR-1 to DR-9)

| id | finding | run or test | result |
|---|---|---|---|
| DR-1 | The IF load could not carry the gain | cg at every corner (ss_cold and ss_hot included), with the diagnostic vds2_min_v; `signoff sim ... ifnode --corner tt`; tests/test_benches.py::test_ind_q10_q_and_rdc | Conversion gain 4.81 dB worst (ss_hot, 6.0 GHz), 7.28 dB at 7 GHz tt. Least M2 drain-source voltage over the record at 7 GHz: 0.148 V at ss_cold, 0.176 V at ss_hot, 0.212 V at tt. Z_IF 202.6 ohm at 650 MHz, -3 dB edges 410-916 MHz, Z_IF/(w_IF Lch) 1.10 (tt). ind_q10: Q = 10.00 at 7 GHz for 1 nH and 45 nH, R_dc 1.000 and 45.00 ohm. Handled; the 400 MHz edge is missed by 10 MHz (docs/design-notes.md, IF network). |
| DR-2 | LO leaks to the RF port through M1's triode Cgd | sp at every corner; one-off lumped-line run (docs/design-notes.md, one-off runs) | Isolation 30.6 dB worst (ss_cold), 34.4 dB at tt. The one-off run at tt: 35.3 dB with the real lines against 34.0 dB with lumped sections (tap capacitors kept) and 25.2 dB lumped without them; the lines' phase spread gives about 10 dB mid-band (43.7 against 34 dB at 7 GHz) but only 1.3 dB at the band's top edge. Handled; the cancellation at the band edge is smaller than the plan expected. |
| DR-3 | The stability kick missed the risky state | stab at every corner (four side-by-side copies: no kick, kick at joint 1, 2, 3; DC bias and LO on); tests/test_ifpower.py case offgrid_above_if; tests/test_ringdown.py | ring_decay_db 55.4 dB worst (ss_cold), ring_late_db 91.0 dB worst (ff_cold), ring_trend_db 0 (quiet at both late windows) at every corner. ifpower refuses an off-grid tone 6 dB above the IF; ringdown's cases pass. Handled. |
| DR-4 | The reference can't be cut by an nMOS switch | wake and pd at every corner; every bench prints iref_pin_v against iref_compliance_v and exits non-zero above it | Transmission gate plus pull-down in ip/bias.sp. Pin at 0.597 V against 0.685 V compliance at ss_cold, 0.635 V against 0.745 V at ss_hot, 0.544 V against 1.035 V at ff_hot; 49.5-51.4 uA delivered. Sleep current into iref 0.057 uA at ff_hot. Handled. |
| DR-5 | Current signs let pd and p_supply pass falsely | tests/test_benches.py::test_pd_known_answer (tests/cases/pd_resistor.sp at ff_hot); tests/test_ifpower.py case supply_sign | 47 kohm at 1.32 V reads 28.09 uA (1.32 V / 47 kohm = 28.09 uA). pd exits with no figure if either pin's delivered current is under -0.1 uA; ifpower refuses negative delivered power. i_pd 0.63 uA worst (ff_hot). Handled. |
| DR-6 | Wake-up judged against an unchecked "settled" | wake at every corner (settled = the .op with en high; the last 200 ns within 0.2 %); tests/test_benches.py::test_wake_refuses_a_starved_bias (tests/cases/wake_starved.sp); py/runlog.py on every bench's log; tests/test_runlog.py | t_wake 376 ns worst (ss_cold), 301 ns at tt. The starved-bias run prints no figure. A log showing the transient fallback voids the run. Handled. |
| DR-7 | The device model left out RF losses | ip/cell.sp read: both devices sg13_lv_nmos with rfmode=1, 2 um fingers; cg and sp run on it | Handled in the schematic; the layout's RF device is not drawn yet (pending: layout). |
| DR-8 | The buffer's gain fights the power row | `signoff sim signoff/jeldix.toml ifbuf --corner tt` | -2.52 dB from the buffer gate, -2.93 dB from ifn through Cc, 7.25 mA, gm 101.9 mS at tt. The other corners were run once on a scratch copy while the buffer was designed (-2.27 to -2.84 dB from the gate, 6.2-8.2 mA), not by this bench in CI. p_supply 14.5 mW worst at tt. Handled. |
| DR-9 | CI time | one cg run: `signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0 -j 1`; the whole CI: `bash .ci/run` on a clean clone | One cg run: 22.1 s wall (18.3 s in an earlier run), under 25 s, with reltol 1e-3, steps up to 5 ps and only the IF, supply and diagnostic nodes saved (docs/design-notes.md, item 20). Whole CI: 373 s wall. Handled. |

## Second review of the plan

| case | where | run or test | result |
|---|---|---|---|
| 1. The stability figure can pass a circuit that is oscillating: one run kicking all three joints mostly excites the damped in-phase response; a weak mode in which the cells oppose each other can grow slowly and still read over 20 dB from 0.2-1.2 ns to 4-5 ns, and the cg record ends at 30 ns. | stab (ring_decay_db) | benches/stab.sp kicks one joint a copy and takes the worst over the three kicks and both states; the run lasts to 15.5 ns after the kick; two rows of the project's own configuration: stab_late (ring_late_db, 14-15 ns against 0.2-1.2 ns, at least 40 dB) and stab_trend (ring_trend_db, 4-5 ns against 14-15 ns, at least 0 dB, under an 80 dB floor); tests/cases/ringdown/growing_opposed.json | The case held for the plan: its synthetic form (a fast in-phase response plus a 3 % opposed mode growing with a 10 ns time constant) reads 21.0 dB on the locked figure, which would pass, and -9.5 dB trend and 11.5 dB late, which fail the new rows. On the design: ring_late_db 91.0 dB worst, ring_trend_db 0 dB at every corner. Fixed. |

## Times

- One cg run at tt: 22.1 s wall (`signoff sim ... cg --corner tt --at frf=7e9 --samples 0 -j 1`).
- One stab run at tt (two transients of four copies): 124 s wall.
- `signoff run signoff/jeldix.toml`: 245 s for its spec check alone, 326 s within CI (all benches, 5 corners, 8 mismatch
  samples), on this machine's cores.
- Whole CI (`bash .ci/run` in a clean clone, empty HOME): 373 s wall as .ci/run printed it
  (tests 33 s, the spec check 326 s), against the 30 minute aim.
