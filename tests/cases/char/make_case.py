"""Writes obp_case_typ.json and obp_case_pulse_typ.json, characterisation results with made-up but
plausible values, of a buffer and of a pulse generator, and the expected Liberty of each,
obp_case_typ.lib and obp_case_pulse_typ.lib, through python -m obpulse.liberty.

The tables follow simple formulas so that a reader can check any entry by hand:
delay = d0 + k_slew * slew + r * load, slew_out = s0 + 2.2 * r * load, energy constant per edge,
and the least CLK high and low of the pulse generator w0 + k_slew * slew.
"""
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]

SLEWS = [0.0186, 0.0966, 0.174, 0.6408, 2.5074]
LOADS = [0.001, 0.039, 0.108, 0.3]
CLOCK_SLEWS = [0.0186, 0.0966, 0.174, 0.3294]
PULSE_LOADS = [0.001, 0.0234, 0.039]


def table(offset, per_slew, per_load, slews=SLEWS, loads=LOADS):
    return [[round(offset + per_slew * s + per_load * c, 6) for c in loads] for s in slews]


def pulse_table(offset, per_slew, per_load):
    return table(offset, per_slew, per_load, CLOCK_SLEWS, PULSE_LOADS)


def phase_row(offset, per_slew):
    return [round(offset + per_slew * s, 6) for s in CLOCK_SLEWS]


def pulse_case():
    """obp_case_pgen: a pulse of 0.14 ns at the least slew and load, wider with load."""
    common = {"pin": "P", "related_pin": "CLK", "when": None, "index_1": CLOCK_SLEWS, "index_2": PULSE_LOADS}
    return {
        "comment": "written by tests/cases/char/make_case.py",
        "format": 1,
        "cell": "obp_case_pgen",
        "corner": {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "pW"},
        "thresholds": {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8},
        "run": "char obp_case_pgen/typ_1p20V_25C netlist 0123456789ab ngspice-45",
        "source": {
            "netlist": "build/extracted/obp_case_pgen.spice",
            "netlist_sha256": "0123456789ab" + "0" * 52,
            "ngspice": "ngspice-45",
            "models": ["cornerMOSlv.lib mos_tt"],
            "decks": {"delay": "* deck text\n.end\n", "capacitance": "* deck text\n.end\n",
                      "leakage": "* deck text\n.end\n"},
        },
        "area": 10.5840,
        "pins": {
            "CLK": {"direction": "input", "rise_capacitance": 0.00468, "fall_capacitance": 0.00471,
                    "max_transition": 0.3294},
            "P": {"direction": "output", "pulse_clock": "rise_triggered_high_pulse", "min_capacitance": 0.001,
                  "max_capacitance": 0.039},
        },
        "leakage": [{"when": "!CLK", "value": 253.25}, {"when": "CLK", "value": 402.0}],
        "arcs": [
            {**common, "timing_type": "combinational_rise", "timing_sense": "positive_unate",
             "cell_rise": pulse_table(0.062, 0.31, 1.9), "rise_transition": pulse_table(0.02, 0.04, 1.8)},
            {**common, "timing_type": "combinational_fall", "timing_sense": "negative_unate",
             "cell_fall": pulse_table(0.2, 0.27, 4.2), "fall_transition": pulse_table(0.021, 0.004, 1.4)},
        ],
        "power": [
            {**common, "rise_power": pulse_table(0.0212, -0.005, 0.0), "fall_power": pulse_table(0.0, 0.0, 0.0)},
            {"pin": "CLK", "related_pin": None, "when": None, "index_1": CLOCK_SLEWS,
             "rise_power": [0.0] * 4, "fall_power": [round(0.0084 + 0.0003 * s, 6) for s in CLOCK_SLEWS]},
        ],
        "constraints": [],
        "min_pulse_width": [{"pin": "CLK", "index_1": CLOCK_SLEWS, "high": phase_row(0.17, 0.9),
                             "low": phase_row(0.13, 0.75)}],
        "sequential": None,
    }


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
    sys.path.insert(0, str(REPO))
    from obpulse import liberty

    for name, data in (("obp_case_typ", case), ("obp_case_pulse_typ", pulse_case())):
        path = HERE / f"{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        liberty.write_library([path], data["corner"]["name"], HERE / f"{name}.lib")


if __name__ == "__main__":
    main()
