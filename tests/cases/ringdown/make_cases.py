#!/usr/bin/env python3
"""Writes the known-ring cases of py/ringdown.py (tests/cases/ringdown/*.json).

Each case gives the kick time, the modes that the kick leaves on the three joints in each kicked
run (peak volts, frequency, time constant in s: negative grows; and the mode's weight on each
joint), and the expected worst figures or a refusal. tests/test_ringdown.py writes the files that
benches/stab.sp would write: the unkicked runs carry an LO-like tone and a slow bias drift, and
the kicked ones the same plus the modes, so the subtraction and the band-pass are exercised.
"""
import json
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
IN_PHASE = [1.0, 1.0, 1.0]
OPPOSED = [1.0, -1.0, 0.0]


def db(x):
    return 20 * math.log10(x)


def case(name, about, modes, expect, runs=None, mutate=None):
    c = {"about": about, "written_by": "tests/cases/ringdown/make_cases.py",
         "t_kick": 3e-9, "t_end": 18.5e-9, "dt": 2e-12,
         "modes": modes, "runs": runs or {}, "expect": expect}
    if mutate:
        c["mutate"] = mutate
    with open(os.path.join(HERE, name + ".json"), "w") as f:
        json.dump(c, f, indent=1)
        f.write("\n")


# One in-phase mode at 10 GHz decaying with tau = 1 ns: early peak ~ e^-0.2, late ~ e^-4.0,
# later ~ e^-14: 33.0 dB and 119.9 dB (within a quarter period's crest offset).
case("decay_1ns", "one 10 GHz mode, tau 1 ns, in every kicked run",
     [[0.05, 10e9, 1e-9, IN_PHASE]],
     {"ring_decay_db": db(math.exp(3.8)), "ring_late_db": db(math.exp(13.8))})
# The same, 2x the amplitude: the ratios do not move.
case("decay_1ns_twice", "as decay_1ns at twice the amplitude: same figures",
     [[0.10, 10e9, 1e-9, IN_PHASE]],
     {"ring_decay_db": db(math.exp(3.8)), "ring_late_db": db(math.exp(13.8))})
# Worst over runs, both orders: one run rings longer (tau 1 ns) than the others (0.5 ns).
case("worst_first", "run lo0 k1 decays slowest (tau 1 ns), the others tau 0.5 ns",
     [[0.05, 10e9, 0.5e-9, IN_PHASE]], {"ring_decay_db": db(math.exp(3.8))},
     runs={"0_1": [[0.05, 10e9, 1e-9, IN_PHASE]]})
case("worst_last", "run lo1 k3 decays slowest (tau 1 ns), the others tau 0.5 ns",
     [[0.05, 10e9, 0.5e-9, IN_PHASE]], {"ring_decay_db": db(math.exp(3.8))},
     runs={"1_3": [[0.05, 10e9, 1e-9, IN_PHASE]]})
# A fast in-phase response (tau 0.3 ns) hides a small opposed mode that grows with a 10 ns time
# constant: 4-5 ns reads about 22 dB under the early window (the 20 dB row would pass), but it
# grows to 14-15 ns: ring_trend_db is negative and ring_late_db far under 40 dB.
case("growing_opposed", "in-phase tau 0.3 ns plus an opposed 8 GHz mode at 3 % growing, tau -10 ns",
     [[0.05, 10e9, 0.3e-9, IN_PHASE], [0.0015, 8e9, -10e-9, OPPOSED]],
     {"ring_decay_db_min": 20.0, "ring_trend_db_max": -5.0, "ring_late_db_max": 20.0})
case("no_kick", "the kicked runs equal the unkicked ones: refused", [],
     {"refused": "no trace"})
case("short_record", "the runs end at 12 ns, before the 14-15 ns window: refused",
     [[0.05, 10e9, 1e-9, IN_PHASE]], {"refused": "before the later window"},
     mutate={"t_end": 12e-9})
case("missing_run", "stab_1_2.txt is missing: refused",
     [[0.05, 10e9, 1e-9, IN_PHASE]], {"refused": "missing"}, mutate={"drop": "stab_1_2.txt"})
case("misaligned", "stab_0_3.txt is on a shifted time grid: refused",
     [[0.05, 10e9, 1e-9, IN_PHASE]], {"refused": "one time grid"}, mutate={"shift": "stab_0_3.txt"})
case("garbled", "a line of stab_0_1.txt is not numbers: refused",
     [[0.05, 10e9, 1e-9, IN_PHASE]], {"refused": "unparsed"}, mutate={"garble": "stab_0_1.txt"})
case("fallback_op", "run.log shows the transient fallback of the operating point: refused",
     [[0.05, 10e9, 1e-9, IN_PHASE]], {"refused": "fell back"},
     mutate={"log": "Note: Transient op started\n"})
