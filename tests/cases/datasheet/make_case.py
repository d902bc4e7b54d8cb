import copy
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


def main():
    sys.path.insert(0, str(REPO))
    from obpulse import datasheet

    with tempfile.TemporaryDirectory() as folder:
        paths = datasheet.write_datasheet(CELL, write_char(folder), COMPARE, HERE / "cells.toml", HERE)
    for path in paths:
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
