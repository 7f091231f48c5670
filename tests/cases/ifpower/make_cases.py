#!/usr/bin/env python3
"""Writes the known-tone cases of py/ifpower.py (tests/cases/ifpower/*.json).

Each case is a record described by its tones (frequency in Hz, peak volts at ifout), its DC
pins (volts, amperes delivered into the pin), the cg bench's metadata and the expected answer
(figures, or a refusal and a word of its message). tests/test_ifpower.py turns each into the
files that benches/cg.sp writes and runs ifpower on them. Run this script to rewrite them.
"""
import json
import os

HERE = os.path.dirname(os.path.abspath(__file__))
BASE_META = {"frf": 7.0e9, "flo": 6.35e9, "t_start": 10e-9, "t_stop": 30e-9,
             "rload": 50.0, "prf_dbm": -30.0}
# LO leak, RF feedthrough and their harmonics: all on the mixing grid.
LO_RF = [[6.35e9, 0.05], [7.0e9, 0.001], [12.7e9, 0.02], [13.35e9, 0.002]]


def case(name, about, tones, expect, meta=None, supply=None, mutate=None):
    c = {"about": about, "written_by": "tests/cases/ifpower/make_cases.py",
         "meta": dict(BASE_META, **(meta or {})), "tones": tones,
         "supply": supply or [{"pin": "vdd", "v": 1.2, "i": 0.010}], "expect": expect}
    if mutate:
        c["mutate"] = mutate
    with open(os.path.join(HERE, name + ".json"), "w") as f:
        json.dump(c, f, indent=1)
        f.write("\n")


case("if_10mv", "IF 10 mV peak into 50 ohm at -30 dBm available: 0 dB; 1.2 V x 10 mA = 12 mW; "
     "LO line 50 mV peak: -16.02 dBm", [[6.5e8, 0.010]] + LO_RF,
     {"cg_db": 0.0, "p_supply_mw": 12.0, "if_dbm": -30.0, "lo_ifout_dbm": -16.0206})
case("lo_leak_half", "the LO line at half of if_10mv's (25 mV peak): -22.04 dBm, 6.02 dB lower; "
     "the RF line (1 mV) is not taken for it", [[6.5e8, 0.010], [6.35e9, 0.025], [7.0e9, 0.001]],
     {"cg_db": 0.0, "lo_ifout_dbm": -22.0412})
case("lo_leak_above_if", "the LO line (50 mV) above the IF (10 mV) is on the grid and accepted",
     [[6.5e8, 0.010], [6.35e9, 0.05]], {"cg_db": 0.0, "lo_ifout_dbm": -16.0206})
case("if_5mv", "IF 5 mV peak: -6.02 dB (half the amplitude must show as 6 dB, not 3 or 12)",
     [[6.5e8, 0.005]] + LO_RF, {"cg_db": -6.0206, "p_supply_mw": 12.0})
case("if_20mv_8g5", "RF 8.5 GHz, LO 7.85 GHz, IF 20 mV peak: +6.02 dB",
     [[6.5e8, 0.020], [7.85e9, 0.05], [8.5e9, 0.001]], {"cg_db": 6.0206},
     meta={"frf": 8.5e9, "flo": 7.85e9})
case("lo_above_rf", "RF and LO swapped: the LO is above the RF, refused",
     [[6.5e8, 0.010], [7.0e9, 0.05], [6.35e9, 0.001]], {"refused": "not below the RF"},
     meta={"frf": 6.35e9, "flo": 7.0e9})
case("not_coherent", "RF off the 50 MHz grid of a 20 ns record, refused",
     [[6.6e8, 0.010]], {"refused": "not coherent"}, meta={"frf": 7.01e9})
case("offgrid_above_if", "an off-grid tone at 9.3 GHz, 6 dB above the IF: the oscillation guard refuses",
     [[6.5e8, 0.010], [9.3e9, 0.020]] + LO_RF, {"refused": "off the mixing grid"})
case("offgrid_below_if", "an off-grid tone at 9.3 GHz, 10.46 dB under the IF: accepted",
     [[6.5e8, 0.010], [9.3e9, 0.003]] + LO_RF, {"cg_db": 0.0, "worst_offgrid_dbc": -10.4576})
case("offgrid_two_big_low", "two off-grid tones, the larger at the lower frequency: worst -4.44 dBc",
     [[6.5e8, 0.010], [3.1e9, 0.006], [9.3e9, 0.003]] + LO_RF,
     {"cg_db": 0.0, "worst_offgrid_dbc": -4.4370})
case("offgrid_two_big_high", "two off-grid tones, the larger at the higher frequency: worst -4.44 dBc",
     [[6.5e8, 0.010], [3.1e9, 0.003], [9.3e9, 0.006]] + LO_RF,
     {"cg_db": 0.0, "worst_offgrid_dbc": -4.4370})
case("two_pins", "power from vdd (1.2 V, 10 mA) and iref (0.6 V, 50 uA): 12.03 mW",
     [[6.5e8, 0.010]] + LO_RF, {"cg_db": 0.0, "p_supply_mw": 12.03},
     supply=[{"pin": "vdd", "v": 1.2, "i": 0.010}, {"pin": "iref", "v": 0.6, "i": 50e-6}])
case("supply_sign", "the ammeter points out of the pin (negative delivered power): refused",
     [[6.5e8, 0.010]], {"refused": "negative"}, supply=[{"pin": "vdd", "v": 1.2, "i": -0.010}])
case("short_record", "the waveform ends at 25 ns, before the record's 30 ns: refused",
     [[6.5e8, 0.010]], {"refused": "short record"}, mutate={"end_ns": 25})
case("not_monotonic", "two samples swapped in time: refused",
     [[6.5e8, 0.010]], {"refused": "not strictly increasing"}, mutate={"swap_rows": 3000})
case("nan_sample", "one NaN sample: refused", [[6.5e8, 0.010]], {"refused": "NaN"},
     mutate={"nan_row": 3000})
case("no_ifout", "the waveform has no v(pin_ifout) column: refused", [[6.5e8, 0.010]],
     {"refused": "no v(pin_ifout)"}, mutate={"rename": ["v(pin_ifout)", "v(ifx)"]})
case("fallback_op", "run.log shows the transient fallback of the operating point: refused",
     [[6.5e8, 0.010]], {"refused": "fell back"},
     mutate={"log": "Warning: source stepping failed\nNote: Transient op started\n"
                    "Note: Transient op finished successfully\n"})
