import copy
import hashlib
import json
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
TYPICAL = REPO / "tests" / "cases" / "char" / "obp_case_typ.json"
CELL = "obp_case_1"
COMPARE = "sg13g2_dlygate4sd3_1"

# slow corner against typical: delays and slews longer, energy lower, leakage higher
DELAY_SCALE = 1.6
ENERGY_SCALE = 0.8
LEAKAGE_SCALE = 9.0
CAPACITANCE_SCALE = 0.97
ADDED_LOAD = 0.010


def _scaled(rows, factor):
    return [[round(value * factor, 6) for value in row] for row in rows]


def _add_load(entry, names):
    # the tables are linear in load, so a column interpolated between its neighbours keeps them exact
    loads = entry["index_2"]
    after = next(position for position, load in enumerate(loads) if load > ADDED_LOAD)
    weight = (ADDED_LOAD - loads[after - 1]) / (loads[after] - loads[after - 1])
    for name in names:
        for row in entry[name]:
            row.insert(after, round(row[after - 1] + (row[after] - row[after - 1]) * weight, 6))
    loads.insert(after, ADDED_LOAD)


def slow_case(typical):
    """The typical case moved to slow_1p08V_125C, with a 10 fF grid point added to every table."""
    case = copy.deepcopy(typical)
    case["corner"] = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
    case["run"] = case["run"].replace("typ_1p20V_25C", "slow_1p08V_125C")
    case["source"]["models"] = ["cornerMOSlv.lib mos_ss"]
    for pin in case["pins"].values():
        for key in ("rise_capacitance", "fall_capacitance"):
            if key in pin:
                pin[key] = round(pin[key] * CAPACITANCE_SCALE, 8)
    for state in case["leakage"]:
        state["value"] = round(state["value"] * LEAKAGE_SCALE, 3)
    delay_names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    for arc in case["arcs"]:
        for name in delay_names:
            arc[name] = _scaled(arc[name], DELAY_SCALE)
        _add_load(arc, delay_names)
    for power in case["power"]:
        for name in ("rise_power", "fall_power"):
            power[name] = _scaled(power[name], ENERGY_SCALE)
        _add_load(power, ("rise_power", "fall_power"))
    return case


def write_char(folder):
    """build/char layout of the case: CELL/CORNER.json for both corners."""
    typical = json.loads(TYPICAL.read_text())
    cell_folder = Path(folder) / CELL
    cell_folder.mkdir(parents=True, exist_ok=True)
    (cell_folder / "typ_1p20V_25C.json").write_text(json.dumps(typical, indent=1) + "\n")
    (cell_folder / "slow_1p08V_125C.json").write_text(json.dumps(slow_case(typical), indent=1) + "\n")
    return Path(folder)


# pulse generator case: obp_pgen_1 with made-up tables, least clock phases, window, bench points and clock
# energy

PULSE_CELL = "obp_pgen_1"
CORNERS = {"typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25},
           "slow_1p08V_125C": {"process": "ss", "vdd": 1.08, "temp": 125}}
PULSE_SLEWS = [0.0186, 0.0966, 0.174, 0.3294]
PULSE_LOADS = [0.001, 0.0234, 0.039]
# delay = base + per slew * slew + per load * load, in ns, pF and pJ; the slow corner scales them
PULSE_TABLES = {"cell_rise": (0.08, 0.35, 2.0), "cell_fall": (0.24, 0.30, 4.5),
                "rise_transition": (0.03, 0.04, 1.8), "fall_transition": (0.028, 0.003, 1.4),
                "rise_power": (0.027, -0.004, 0.01)}
PULSE_SLOW = {"delay": 1.7, "energy": 0.8, "leakage": 4.0, "capacitance": 0.97}
STANDINS = ("obp_pgen_1", "sg13g2_dlhrq_1", "sg13g2_dfrbpq_1", "sg13g2_inv_4")
WRITE_PS = {"typ_1p20V_25C": 92.0, "slow_1p08V_125C": 148.0}
# clock energy per bit: (pulser total, pulser at CLK, flop total, flop at CLK), fJ, and CLK fF
ENERGY = {"typ_1p20V_25C": {0: (31.5, 0.84, 26.5, 4.8), 1: (31.0, 0.84, 27.0, 4.8)},
          "slow_1p08V_125C": {0: (25.5, 0.66, 21.5, 3.7), 1: (25.0, 0.66, 22.0, 3.7)}}


def standins(folder):
    """One-line stand-ins of the extracted netlists, and their digests as the runs name them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for name in STANDINS:
        text = f"* stand-in for {name}, written by tests/cases/datasheet/make_case.py\n"
        (folder / f"{name}.spice").write_text(text)
        found[name] = hashlib.sha256(text.encode()).hexdigest()[:12]
    return found


def pulse_char(corner, found):
    slow = corner != "typ_1p20V_25C"
    scale = {name: (PULSE_SLOW["energy"] if name == "rise_power" else PULSE_SLOW["delay"]) if slow else 1.0
             for name in PULSE_TABLES}

    def table(name):
        base, per_slew, per_load = PULSE_TABLES[name]
        return [[round((base + per_slew * slew + per_load * load) * scale[name], 7) for load in PULSE_LOADS]
                for slew in PULSE_SLEWS]

    netlist = found["obp_pgen_1"]
    capacitance = PULSE_SLOW["capacitance"] if slow else 1.0
    leakage = PULSE_SLOW["leakage"] if slow else 1.0
    common = {"pin": "P", "related_pin": "CLK", "when": None, "index_1": PULSE_SLEWS, "index_2": PULSE_LOADS}
    return {
        "comment": "written by tests/cases/datasheet/make_case.py",
        "format": 1, "cell": PULSE_CELL, "corner": {"name": corner, **CORNERS[corner]},
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "pW"},
        "thresholds": {"delay": 0.5, "slew_low": 0.2, "slew_high": 0.8},
        "run": f"char {PULSE_CELL}/{corner} netlist {netlist} ngspice-45",
        "area": 36.288,
        "pins": {"CLK": {"direction": "input", "rise_capacitance": round(0.00465 * capacitance, 8),
                         "fall_capacitance": round(0.00466 * capacitance, 8), "max_transition": 0.3294},
                 "P": {"direction": "output", "pulse_clock": "rise_triggered_high_pulse", "min_capacitance": 0.001,
                       "max_capacitance": 0.039}},
        "leakage": [{"when": "!CLK", "value": 245.0 * leakage}, {"when": "CLK", "value": 395.0 * leakage}],
        "arcs": [{**common, "timing_type": "combinational_rise", "timing_sense": "positive_unate",
                  "cell_rise": table("cell_rise"), "rise_transition": table("rise_transition")},
                 {**common, "timing_type": "combinational_fall", "timing_sense": "negative_unate",
                  "cell_fall": table("cell_fall"), "fall_transition": table("fall_transition")}],
        "power": [{**common, "rise_power": table("rise_power"),
                   "fall_power": [[0.0] * len(PULSE_LOADS) for _ in PULSE_SLEWS]},
                  {"pin": "CLK", "related_pin": None, "when": None, "index_1": PULSE_SLEWS,
                   "rise_power": [0.0] * len(PULSE_SLEWS),
                   "fall_power": [round((0.0092 - 0.001 * slew) * scale["rise_power"], 7) for slew in PULSE_SLEWS]}],
        "constraints": [],
        "min_pulse_width": [{"pin": "CLK", "index_1": PULSE_SLEWS,
                             "high": [round((0.17 + 0.9 * slew) * scale["cell_rise"], 6) for slew in PULSE_SLEWS],
                             "low": [round((0.13 + 0.75 * slew) * scale["cell_rise"], 6) for slew in PULSE_SLEWS]}],
        "sequential": None,
        "min_pulse_width_search": {
            "run": f"phases {PULSE_CELL}/{corner} netlist {netlist} dlhrq {found['sg13g2_dlhrq_1']} ngspice-45",
            "window": pulse_window(found)["run"]},
    }


def pulse_window(digests):
    corners = {}
    for corner, write in WRITE_PS.items():
        lower = round(1.5 * write, 3)
        corners[corner] = {"write_ps": write, "lower_ps": lower, "upper_ps": round(2.5 * lower, 3),
                           "cases": [{"slew_ns": 0.0186, "data": 0, "write_ps": write - 5, "failing_ps": write - 6.5,
                                      "trials": 12},
                                     {"slew_ns": 0.0186, "data": 1, "write_ps": write, "failing_ps": write - 1.5,
                                      "trials": 12}]}
    return {"format": 1, "latch": "sg13g2_dlhrq_1", "driver": "sg13g2_inv_4", "load_pf": 0.039, "latches": 8,
            "gate_budget_pf": 0.00281, "lower_ratio": 1.5, "upper_ratio": 2.5,
            "run": f"window {PULSE_CELL} dlhrq {digests['sg13g2_dlhrq_1']} inv4 {digests['sg13g2_inv_4']} ngspice-45",
            "corners": corners}


def pulse_energy(digests):
    corners = {}
    for corner, levels in ENERGY.items():
        data = {}
        for level, (pulser, pulser_clock, flop, flop_clock) in levels.items():
            vdd = CORNERS[corner]["vdd"]
            data[str(level)] = {
                group: {"total_fj": total, "supply_fj": round(total - clock, 4), "clock_fj": clock,
                        "clock_ff": round(clock / vdd ** 2, 4)}
                for group, total, clock in (("pulser", pulser, pulser_clock), ("flop", flop, flop_clock))}
        corners[corner] = {"run": f"energy {PULSE_CELL}/{corner} netlist {digests['obp_pgen_1']} dlhrq "
                                  f"{digests['sg13g2_dlhrq_1']} dfrbpq {digests['sg13g2_dfrbpq_1']} ngspice-45",
                           "vdd": CORNERS[corner]["vdd"], "data": data}
    return {"format": 1, "cell": PULSE_CELL, "latch": "sg13g2_dlhrq_1", "flop": "sg13g2_dfrbpq_1", "bits": 8,
            "period_ns": 4.0, "slew_ns": 0.0186, "q_load_pf": 0.002, "wire_pf": 0.016, "corners": corners}


def _ramp(time, start, length):
    return min(1.0, max(0.0, (time - start) / length))


def pulse_points(digests):
    """CLK ramps up at 0 ps; n follows it down, P pulses from `start` for `width` ps, pint falls with
    the end of the pulse, all in straight ramps."""
    times = [float(moment) for moment in range(-100, 1001, 10)]
    corners = {}
    for corner, (start, width) in {"typ_1p20V_25C": (90.0, 160.0), "slow_1p08V_125C": (150.0, 280.0)}.items():
        vdd = CORNERS[corner]["vdd"]
        columns = {"time_ps": times, "CLK": [round(vdd * _ramp(t, 0, 30), 6) for t in times]}
        for instance, stretch in (("bare", 1.0), ("load", 1.6)):
            begin, end = start * stretch, (start + width) * stretch
            pulse = [_ramp(t, begin - 20, 40) - _ramp(t, end - 20, 40) for t in times]
            columns[f"pint_{instance}"] = [round(vdd * (1 - _ramp(t, end - 60, 200)), 6) for t in times]
            columns[f"n_{instance}"] = [round(vdd * (1 - _ramp(t, 10, 40)), 6) for t in times]
            columns[f"PB_{instance}"] = [round(vdd * (1 - level), 6) for level in pulse]
            columns[f"P_{instance}"] = [round(vdd * level, 6) for level in pulse]
        order = ["time_ps", "CLK"] + [f"{name}_{instance}" for instance in ("bare", "load")
                                      for name in ("pint", "n", "PB", "P")]
        corners[corner] = {"run": f"pgen first run to 6.5 ns {PULSE_CELL}/{corner} netlist {digests['obp_pgen_1']} "
                                  f"dlhrq {digests['sg13g2_dlhrq_1']} ngspice-45",
                           "vdd": vdd, "columns": {name: columns[name] for name in order}}
    return {"format": 1, "cell": PULSE_CELL, "latch": "sg13g2_dlhrq_1", "cut_ns": 6.5, "slew_ps": 18.6,
            "corners": corners}


def write_pulse(folder):
    """Every input of the pulse page under folder: char/, extracted/, window.json, energy.json and
    points.json."""
    folder = Path(folder)
    found = standins(folder / "extracted")
    cell_folder = folder / "char" / PULSE_CELL
    cell_folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        (cell_folder / f"{corner}.json").write_text(json.dumps(pulse_char(corner, found), indent=1))
    for name, data in (("window", pulse_window(found)), ("energy", pulse_energy(found)),
                       ("points", pulse_points(found))):
        (folder / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    return folder


def write_pulse_page(folder, out):
    from obpulse import datasheet

    folder = write_pulse(folder)
    return datasheet.write_pulse_datasheet(PULSE_CELL, folder / "char", HERE / "cells.toml", out,
                                           folder / "window.json", folder / "energy.json", folder / "points.json",
                                           folder / "extracted")


def main():
    sys.path.insert(0, str(REPO))
    from obpulse import datasheet

    with tempfile.TemporaryDirectory() as folder:
        paths = datasheet.write_datasheet(CELL, write_char(folder), COMPARE, HERE / "cells.toml", HERE)
        paths += write_pulse_page(Path(folder) / "pulse", HERE)
    for path in paths:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
