"""Writes obp_case_typ.json, a characterisation result with made-up but plausible values.

The tables follow simple formulas so that a reader can check any entry by hand:
delay = d0 + k_slew * slew + r * load, slew_out = s0 + 2.2 * r * load, energy constant per edge.
"""
import json
from pathlib import Path

SLEWS = [0.0186, 0.0966, 0.174, 0.6408, 2.5074]
LOADS = [0.001, 0.039, 0.108, 0.3]


def table(offset, per_slew, per_load):
    return [[round(offset + per_slew * s + per_load * c, 6) for c in LOADS] for s in SLEWS]


def main():
    case = {
        "comment": "written by tests/cases/char/make_case.py",
        "format": 1,
        "cell": "obp_case_1",
        "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "pW"},
        "thresholds": {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8},
        "run": "char obp_case_1/typ_1p20V_25C netlist 0123456789ab ngspice-45",
        "source": {
            "netlist": "build/extracted/obp_case_1.spice",
            "netlist_sha256": "0123456789ab" + "0" * 52,
            "ngspice": "ngspice-45",
            "models": ["cornerMOSlv.lib mos_tt"],
            "decks": {"delay": "* deck text\n.end\n", "capacitance": "* deck text\n.end\n",
                      "leakage": "* deck text\n.end\n"},
        },
        "area": 23.5872,
        "pins": {
            "A": {"direction": "input", "rise_capacitance": 0.00123, "fall_capacitance": 0.00131,
                  "max_transition": 2.5074},
            "X": {"direction": "output", "function": "A", "min_capacitance": 0.001, "max_capacitance": 0.3},
        },
        "leakage": [{"when": "!A", "value": 212.5}, {"when": "A", "value": 187.25}],
        "arcs": [{
            "pin": "X", "related_pin": "A", "timing_type": "combinational",
            "timing_sense": "positive_unate", "when": None,
            "index_1": SLEWS, "index_2": LOADS,
            "cell_rise": table(0.55, 0.12, 5.2),
            "cell_fall": table(0.98, 0.21, 4.1),
            "rise_transition": table(0.02, 0.01, 11.44),
            "fall_transition": table(0.018, 0.008, 9.02),
        }],
        "power": [{
            "pin": "X", "related_pin": "A", "when": None,
            "index_1": SLEWS, "index_2": LOADS,
            "rise_power": table(0.0104, 0.0006, 0.0),
            "fall_power": table(0.0081, 0.0011, 0.0),
        }],
        "constraints": [],
        "min_pulse_width": [],
        "sequential": None,
    }
    Path(__file__).with_name("obp_case_typ.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
