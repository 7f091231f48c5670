# Jeldix records of runs and CI times

## 1 Overview

Jeldix is signed off by `signoff run` on two configurations, signoff/jeldix.toml (kind models,
every locked row on the extracted core) and signoff/jeldix_core.toml (kind analog, the drawn
core's DRC, LVS, extraction, LEF and its own row). CI runs `bash .ci/run`, which calls `make check`
and prints each configuration's check times and its own wall time. This document records those
runs and times, in the order in which the design grew. The failure cases and their fixes are in
doc/design_review.rst. Every time below was taken on this machine's 8 cores.

## 2 Schematic, before the core was drawn

- One cg run at tt took 22.1 s wall (`signoff sim ... cg --corner tt --at frf=7e9 --samples 0 -j 1`).
- One stab run at tt (two transients of four copies) took 124 s wall.
- `signoff run signoff/jeldix.toml` took 245 s for its spec check alone and 326 s within CI (all
  benches, 5 corners, 8 mismatch samples).
- The whole CI (`bash .ci/run` in a clean clone, empty HOME) took 373 s wall as .ci/run printed it
  (tests 33 s, the spec check 326 s), against the 30 minute aim.

## 3 Extracted core, finger by finger

- One cg run at tt took 22.1 s wall right after the first extraction and 25.5 s with steps up to
  2.5 ps. One stab run at tt took 135 s wall (`time signoff sim signoff/jeldix.toml cg|stab
  --corner tt`).
- `signoff run signoff/jeldix.toml` took 301 s, and `signoff run signoff/jeldix_core.toml` 19 s
  with its fault.
- The whole CI (`bash .ci/run` in a clean clone with a read-only copy of shared/ beside it, empty
  HOME) took 359 s wall on the commit before the cells moved north. On the final circuit and layout
  of that stage it took 364 s (tests 23 s, the models spec check 313 s), with SIGNOFF OPEN for
  jeldix on model_cg_err alone and SIGNOFF PASS for jeldix_core, against the 30 minute aim.

## 4 With the model, the circuit faults and the datasheet

This machine ran four to seven times slower than in the runs above (design note 49).

- One extracted cg run at tt took 171 s wall beside two other ngspice runs (25.5 s before).
- `signoff run signoff/jeldix.toml` started on commit 58fa70f took 73 min 25 s wall, with SIGNOFF
  PASS. That commit holds the circuit, benches and rows of the final commit of the stage, and later
  commits add patience = 3, docs and the row table's reading of the core's area. Its spec check
  took 2726 s (all rows, 5 corners, 8 mismatch samples, the model bench at 5 corners) and its
  faults check 1678 s (the model bench again at 5 corners under ifbuf_cout_decimal, sp under
  rf_line_decimal).
- The whole CI (`bash .ci/run` in a clean clone of commit 41ef5a5 with a read-only copy of shared/
  beside it, empty HOME) was green in 4353 s (73 min) wall as .ci/run printed it. The tests took
  44 s and the models configuration 2660 s spec and 1613 s faults, with SIGNOFF PASS for both
  configurations and the regenerated README table, datasheet table and plots equal to the
  committed ones. The 30 minute aim was missed on this machine. Nothing was dropped to meet it,
  and every row, the model bench and both circuit faults stayed in CI.

## 5 The merged extraction

"The sign-off run" here is `signoff run signoff/jeldix.toml` on the merged extraction (SIGNOFF
PASS, 662 s), whose values the README's and the datasheet's tables held then. The bench and CI
times before (finger by finger, from the CI run of 88e585d and from runs side by side at tt) and
after (merged) are given below.

| what | finger by finger | merged |
|---|---|---|
| one cg run at tt, 7.0 GHz (side by side, `make dr21`) | 120 s | 16 s |
| one cg run at tt, 8.5 GHz (side by side) | 162 s | 27 s |
| one stab run at tt (`signoff sim ... stab --corner tt`) | 911 s | 85 s |
| one model bench at tt | up to 29 min in CI | 140-169 s in the sign-off run |
| the sign-off run's spec check (38 cg, 5 stab, 5 model, sp, pd, wake) | 5532 s | 348 s |
| the sign-off run's faults check (sp and the model bench at 5 corners) | 3411 s | 314 s |
| `bash .ci/run` on a clean clone, wall | 9130 s | 718 s |

After the change, `bash .ci/run` in a clean clone of 55cd0a0 with a read-only copy of shared/
beside it and an empty HOME was green in 718 s wall as .ci/run printed it. The tests took 43 s
(236 passed and the one listed miss). signoff/jeldix.toml took 345 s spec and 289 s faults, with
SIGNOFF PASS, and signoff/jeldix_core.toml drc 11 s, lvs 7 s, pex 7 s, spec 9 s and faults 8 s,
with SIGNOFF PASS. The pending list printed empty. The README's and the datasheet's tables and the
four datasheet plots that it regenerated are identical to the committed ones. Against the aim of
20 minutes and the bound of 25, the time is met. Every row, corner, mismatch sample and fault is
kept, no limit was eased and no solver setting changed.

After the posts' shared reading of a cg run (py/ifpower.py read_run, dbd3962), cg and ft at tt
read the same to the last digit before and after. `bash .ci/run` run the same way on a clean clone
of dbd3962 was green in 729 s wall (jeldix spec 347 s, faults 283 s, jeldix_core as above), with
SIGNOFF PASS on both configurations, pending empty, and regenerated tables and plots identical to
the committed ones.

## 6 Integration of the drawn core

The CI run on record before the integration, on edf7443, took 1816 s wall, past the 25 minute
bound, and was red. The models configuration's spec check took 906 s and its faults check 731 s,
and rf_line_decimal's patch no longer applied (design notes 78 and 79). The model bench then
moved to four ngspice runs side by side (5 min 31 s down to 2 min 06 s at tt, the same figures).

`bash .ci/run` on a clean clone of 04a2a06, with a read-only shared/ beside it and an empty HOME,
took 1252 s wall. signoff/jeldix.toml took 736 s spec and 289 s faults, with SIGNOFF PASS, and
signoff/jeldix_core.toml drc 27 s (density judged), lvs 17 s, pex 16 s, lef 2 s, spec 22 s and
faults 26 s, with SIGNOFF PASS. It then stopped in make datasheet, as that commit's datasheet did
not yet hold the pin table's markers. This is the sign-off run whose values the README's and the
datasheet's tables and plots hold.

The same on 535c404, with the docs in, was green in 1457 s (spec 877 s, faults 352 s), 43 s inside
the bound. The tests (106 s) and the core's configuration then ran alone, so make test now runs
four pytest workers and make signoff both configurations side by side (design note 81).

After the integration, `bash .ci/run` in a clean clone of a1a020e with a read-only copy of shared/
beside it and an empty HOME was green in 1365 s wall as .ci/run printed it, with the tests on four
workers. signoff/jeldix.toml took 898 s spec and 353 s faults, with SIGNOFF PASS.
signoff/jeldix_core.toml, run beside it, took drc 49 s with the density rules, lvs 23 s, pex 22 s,
lef 3 s, spec 34 s and faults 43 s, with SIGNOFF PASS. The pending list printed empty. The README's
and the datasheet's tables, the pin table and the plots that it regenerated are identical to the
committed ones. The bound of 25 minutes is met by 135 s.

The models configuration's spec check read 736, 877 and 898 s in the three CI runs on the same
circuit. The benches fill the eight cores, and one stab run, 250 s alone, takes 400-580 s among
them. Every row, corner, mismatch sample and fault is kept, no limit was eased and no solver
setting changed.

The same on 11622c1 (a comment in ip/lines.sp rewrapped) was green in 1206 s wall (spec 804 s,
faults 295 s, jeldix_core drc 38 s, lvs 22 s, pex 20 s, lef 3 s, spec 35 s, faults 40 s), with
SIGNOFF PASS on both configurations and regenerated tables and plots identical to the committed
ones.

## 7 The whole macro drawn

One extracted cg run (RF 7.0 GHz) and one stab run were timed at tt before the bias block and the
buffer were drawn, after the buffer was drawn and after the bias block was drawn too, each with
`signoff sim signoff/jeldix.toml cg --corner tt --at frf=7e9 --samples 0` and `signoff sim
signoff/jeldix.toml stab --corner tt --samples 0`. The wall times below include signoff's own
check of every drawn block before it simulates (Magic and netgen, about 25 s with three blocks and
5 s with the core alone), and the machine's load, which other runs set, is given beside them.

| state | cg wall (s) | stab wall (s) | load | cg at 7 GHz, tt (dB) | stab_ring, tt (dB) |
|---|---|---|---|---|---|
| core drawn, bias block and buffer schematic | 53.5 | 280.4 | 1-2 | 7.03 | 49.0 |
| buffer drawn too (301.9 um version) | 74.4 | 357.3 | 2-5 | 7.93 | 45.7 |
| bias block drawn too | 75.8 | 350.5 | 1.5-4 | 7.93 | 45.7 |
| all three drawn, final buffer (275 um) | 86.4 | 412.3 | 1-3 | 7.93 | 45.7 |

To separate the simulator from the load, the first and the last state's decks (each run folder's
run.sp with its .spiceinit) were run in ngspice alone, the two side by side on an otherwise idle
machine: cg 48.6 s before and 50.9 s after (+5 %), stab 329.6 s before and 373.6 s after (+13 %).
The merged extractions keep the blocks small: the buffer's 1,544 extracted fingers become 7
devices and the bias block's 156 become 17, so the follower's 600 RF fingers are one instance in
every run (DR-29).

The blocks' and the macro's own configurations, each run alone with `signoff run`: jeldix_bias
37 s and jeldix_ifbuf 28 s (with their LVS faults), jeldix_core 64 s, jeldix_macro 89 s (DRC 57 s,
LVS 31 s, extraction 30 s, its row at three corners 88 s, checks side by side), all SIGNOFF PASS.
`make macro` (the blocks drawn, filled and extracted side by side, then the macro) took 100 s.

The first `bash .ci/run` of the whole macro, on a clean clone of dd30cf0 with a read-only shared/
beside it and an empty HOME, took 1640 s wall and was red: signoff/jeldix.toml passed its spec
check (15 of 15, 1146 s) but its faults check (427 s) found no catch for rf_line_decimal, whose
model bench refused at ss_hot and ss_cold (design note 164). The four analog configurations
passed. After the fix, `bash .ci/run` on a clean clone of 0d2fd1e, run the same way, was green in
1763 s wall: SIGNOFF PASS on all five configurations (jeldix spec 1238 s and faults 454 s;
jeldix_core, jeldix_bias, jeldix_ifbuf and jeldix_macro run beside it at a lower priority, their
checks' wall times 6-12 minutes under that load), every planted fault caught, and the pending
list empty. The README's and the datasheet's tables, plots and pin tables come from that run. The
same on a clean clone of fe778b3, which carries them, was green in 1689 s wall (jeldix spec 1184 s,
faults 429 s), SIGNOFF PASS on all five configurations, pending empty, and the tables, plots and pin
tables that it regenerated identical to the committed ones.

The runs are 3.2 and 4.4 minutes past the 25 minute bound set for this work (aim 15 minutes). The work is
CPU-bound: in the models configuration the model bench takes about 480 s of CPU a corner, once
in the spec check and once more in the fault that must move a model figure, the 38 cg runs about
55 s each and the five stab runs about 375 s each, and the four analog configurations, the macro's
build and the tests add about 1,400 s of CPU beside them. Eight cg decks run side by side took
60.9 s against 50.9 s alone, and sixteen side by side 147.2 s, 21 % more than twice the eight
(design note 165). Listing the longest benches first in signoff/jeldix.toml, the known-answer
benches on the schematics and each block's fault redrawing its own block alone did not bring the
run under the bound. Every row, corner, mismatch sample and fault is kept, no limit was eased and
no solver setting changed.

With the buffer's tie column (design note 167), `bash .ci/run` on a clean clone of ee12a22, with
a copy of shared/ beside it and an empty HOME, was green in 1391 s wall: SIGNOFF PASS on all five
configurations (jeldix spec 987 s and faults 354 s; the four analog configurations beside it at a
lower priority, their checks' wall times 5-10 minutes under that load), every planted fault
caught, and the pending list three rows (soa, placed, rerun). The README's and the datasheet's
tables and plots come from that run; against the run on 0d2fd1e the rows moved by at most
0.04 dB in the model rows and 0.004 dB in cg_band. The same on a clean clone of a5bc032, which
carries them, was green in 1376 s wall (jeldix spec 991 s, faults 325 s), SIGNOFF PASS on all five
configurations, and the tables and plots that it regenerated identical to the committed ones.
