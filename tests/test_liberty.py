import copy
import importlib.util
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.types import EscapedString

from obpulse import liberty

CASES = Path(__file__).parent / "cases" / "char"
CASE = CASES / "obp_case_typ.json"
EXPECTED = CASES / "obp_case_typ.lib"
PULSE_CASE = CASES / "obp_case_pulse_typ.json"
PULSE_EXPECTED = CASES / "obp_case_pulse_typ.lib"
CORNER = "typ_1p20V_25C"
CELL = "obp_case_1"
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")

spec = importlib.util.spec_from_file_location("char_make_case", CASES / "make_case.py")
make_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_case)

FLOP_GRID = [0.0186, 0.6408, 2.5074]


def load_case():
    return json.loads(CASE.read_text())


def load_pulse_case():
    return json.loads(PULSE_CASE.read_text())


def grid_table(offset, per_constrained, per_related):
    return [[round(offset + per_constrained * constrained + per_related * related, 6)
             for related in FLOP_GRID] for constrained in FLOP_GRID]


def flop_case():
    """obp_case_ff: the delay, power and pin data of obp_case_1 moved onto a flop with a clear."""
    case = load_case()
    flop = copy.deepcopy(case)
    flop["cell"] = "obp_case_ff"
    flop["run"] = "char obp_case_ff/typ_1p20V_25C netlist 0123456789ab ngspice-45"
    data_pin = case["pins"]["A"]
    flop["pins"] = {
        "CLK": dict(data_pin), "D": dict(data_pin), "RESET_B": dict(data_pin),
        "Q": {"direction": "output", "function": "IQ", "min_capacitance": 0.001, "max_capacitance": 0.3},
    }
    flop["leakage"] = [{"when": "!RESET_B", "value": 300.0}, {"when": "RESET_B&!CLK", "value": 320.5}]

    arc = case["arcs"][0]
    clock = dict(arc, pin="Q", related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate")
    clear = {key: value for key, value in arc.items() if key not in ("cell_rise", "rise_transition")}
    clear.update(pin="Q", related_pin="RESET_B", timing_type="clear", timing_sense="positive_unate")
    flop["arcs"] = [clock, clear]
    flop["power"] = [dict(case["power"][0], pin="Q", related_pin="CLK")]

    def constraint(pin, timing_type, rise, fall):
        return {"pin": pin, "related_pin": "CLK", "timing_type": timing_type,
                "index_1": FLOP_GRID, "index_2": FLOP_GRID, "rise_constraint": rise, "fall_constraint": fall}

    flop["constraints"] = [
        constraint("D", "setup_rising", grid_table(0.08, 0.3, -0.1), grid_table(0.1, 0.35, -0.12)),
        constraint("D", "hold_rising", grid_table(-0.03, -0.2, 0.1), grid_table(-0.02, -0.25, 0.12)),
        constraint("RESET_B", "recovery_rising", grid_table(0.07, 0.2, -0.05), None),
        constraint("RESET_B", "removal_rising", grid_table(0.01, -0.1, 0.05), None),
    ]
    flop["min_pulse_width"] = [{"pin": "CLK", "high": 0.112, "low": 0.131},
                               {"pin": "RESET_B", "high": None, "low": 0.115}]
    flop["sequential"] = {"kind": "ff", "state": "IQ", "clocked_on": "CLK", "next_state": "D",
                          "clear": "!RESET_B", "preset": None}
    return flop


def dump(folder, case, name=None):
    path = folder / f"{name or case['cell']}.json"
    path.write_text(json.dumps(case))
    return path


def write(folder, *cases, corner=CORNER):
    paths = [dump(folder, case, f"case{number}") for number, case in enumerate(cases)]
    return liberty.write_library(paths, corner, folder / "out.lib")


def read_text(folder, text):
    path = folder / "read.lib"
    path.write_text(text)
    return liberty.read_library(path)


def cell_group(library, name=CELL):
    return library.get_group("cell", name)


def pin_group(library, pin, cell=CELL):
    return cell_group(library, cell).get_group("pin", pin)


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def numbers(strings):
    return np.array([float(item) for item in ",".join(plain(item) for item in strings).split(",")])


def scalar_value(group, name):
    return float(plain(group.get_group(name)["values"][0]))


@pytest.fixture(scope="module")
def kit():
    return liberty.read_library(KIT_LIBERTY)


# expected file

def test_case_gives_expected_file(tmp_path):
    out = tmp_path / "lib" / "obp_typ.lib"
    assert liberty.main(["--corner", CORNER, "--out", str(out), str(CASE)]) == 0
    assert out.read_bytes() == EXPECTED.read_bytes()


def test_expected_file_says_it_is_generated():
    first = EXPECTED.read_text().splitlines()[0]
    assert first.startswith("/*") and first.endswith("*/")
    assert "obpulse.liberty" in first


def test_expected_file_follows_case_formulas():
    library = liberty.read_library(EXPECTED)
    slews, loads = np.array(make_case.SLEWS), np.array(make_case.LOADS)
    formulas = {
        "cell_rise": (0.55, 0.12, 5.2), "cell_fall": (0.98, 0.21, 4.1),
        "rise_transition": (0.02, 0.01, 11.44), "fall_transition": (0.018, 0.008, 9.02),
        "rise_power": (0.0104, 0.0006, 0.0), "fall_power": (0.0081, 0.0011, 0.0),
    }
    for name, (offset, per_slew, per_load) in formulas.items():
        index_1, index_2, values = liberty.table(library, CELL, "X", "A", name)
        np.testing.assert_allclose(index_1, slews)
        np.testing.assert_allclose(index_2, loads)
        expected = offset + per_slew * slews[:, None] + per_load * loads[None, :]
        np.testing.assert_allclose(values, expected, rtol=1e-5, atol=1e-6, err_msg=name)

    assert library.args == ["obp_typ_1p20V_25C"]
    assert library["nom_voltage"] == 1.2 and library["nom_temperature"] == 25
    assert library["input_threshold_pct_rise"] == 50 and library["output_threshold_pct_fall"] == 50
    assert library["slew_lower_threshold_pct_rise"] == 20 and library["slew_upper_threshold_pct_fall"] == 80
    assert plain(library["default_operating_conditions"]) == "obp_typ_1p20V_25C"
    cell = cell_group(library)
    assert cell["area"] == pytest.approx(23.5872)
    assert cell["cell_leakage_power"] == pytest.approx((212.5 + 187.25) / 2)
    pin = pin_group(library, "A")
    assert pin["capacitance"] == pytest.approx((0.00123 + 0.00131) / 2)
    assert pin["max_transition"] == pytest.approx(2.5074)
    assert pin_group(library, "X")["max_capacitance"] == pytest.approx(0.3)


# precision

@pytest.mark.parametrize("key,name,row,column,base,change", [
    ("arcs", "cell_rise", 4, 3, None, lambda value: value * 1.015),
    ("arcs", "fall_transition", 0, 0, None, lambda value: value * 1.015),
    ("power", "rise_power", 2, 1, None, lambda value: value * 1.015),
    ("arcs", "cell_fall", 1, 2, None, lambda value: value + 0.0006),
    ("arcs", "cell_rise", 0, 0, None, lambda value: value + 0.0006),
    ("arcs", "cell_rise", 4, 2, 57.123456, lambda value: value + 0.0006),
    ("arcs", "cell_rise", 4, 2, 1234.5674, lambda value: value + 0.0006),
])
def test_table_change_shows(tmp_path, key, name, row, column, base, change):
    original = load_case()
    if base is not None:
        original[key][0][name][row][column] = base
    changed = copy.deepcopy(original)
    changed[key][0][name][row][column] = change(original[key][0][name][row][column])

    values = []
    for case in (original, changed):
        library = read_text(tmp_path, write(tmp_path, case))
        values.append(liberty.table(library, CELL, "X", "A", name)[2][row, column])
    assert values[1] != values[0]


@pytest.mark.parametrize("change", [
    lambda case: case["leakage"][0].update(value=case["leakage"][0]["value"] * 1.015),
    lambda case: case["pins"]["A"].update(rise_capacitance=case["pins"]["A"]["rise_capacitance"] * 1.015),
    lambda case: case.update(area=case["area"] * 1.015),
], ids=["leakage", "capacitance", "area"])
def test_attribute_change_shows(tmp_path, change):
    changed = load_case()
    change(changed)
    assert write(tmp_path, changed) != write(tmp_path, load_case())


@pytest.mark.parametrize("value,text", [
    (0.0, "0"), (-0.0, "0"), (2.112232, "2.11223"), (0.0251131, "0.0251131"), (57.123456, "57.1235"),
    (123.456789, "123.4568"), (-0.03, "-0.03"), (1.27008e6, "1270080"), (2.5e-7, "2.5e-07"),
])
def test_figure(value, text):
    assert liberty.figure(value) == text


# tools

def run_tool(command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture(params=["combinational", "sequential", "pulse"])
def written(request, tmp_path):
    case = {"combinational": load_case, "sequential": flop_case, "pulse": load_pulse_case}[request.param]()
    write(tmp_path, case)
    return tmp_path / "out.lib"


def test_opensta_reads(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nputs \"read done\"\nexit\n")
    result = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "read done" in output
    assert "Warning" not in output and "Error" not in output, output


def test_yosys_reads(written):
    result = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {written}"])
    assert result.returncode == 0, result.stdout + result.stderr


# sequential cells

def test_flop_groups(tmp_path):
    library = read_text(tmp_path, write(tmp_path, flop_case()))
    cell = cell_group(library, "obp_case_ff")

    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert {key: plain(ff[key]) for key in ("clear", "clocked_on", "next_state")} == {
        "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert "preset" not in ff
    assert plain(pin_group(library, "CLK", "obp_case_ff")["clock"]) == "true"
    assert "clock" not in pin_group(library, "D", "obp_case_ff")

    template = library.get_group("lu_table_template", "constraint_3x3")
    assert template["variable_1"] == "constrained_pin_transition"
    assert template["variable_2"] == "related_pin_transition"

    timings = {plain(group["timing_type"]): group
               for group in pin_group(library, "D", "obp_case_ff").get_groups("timing")}
    assert set(timings) == {"setup_rising", "hold_rising"}
    setup = timings["setup_rising"].get_group("rise_constraint")
    assert setup.args == ["constraint_3x3"]
    values = numbers(setup["values"]).reshape(3, 3)
    np.testing.assert_allclose(values, np.array(grid_table(0.08, 0.3, -0.1)), rtol=1e-6)
    hold = numbers(timings["hold_rising"].get_group("fall_constraint")["values"])
    assert hold[0] == pytest.approx(round(-0.02 - 0.25 * 0.0186 + 0.12 * 0.0186, 6))

    reset = {plain(group["timing_type"]): group
             for group in pin_group(library, "RESET_B", "obp_case_ff").get_groups("timing")}
    assert set(reset) == {"recovery_rising", "removal_rising", "min_pulse_width"}
    assert [group.group_name for group in reset["recovery_rising"].groups] == ["rise_constraint"]
    assert plain(reset["min_pulse_width"]["related_pin"]) == "RESET_B"
    assert [group.group_name for group in reset["min_pulse_width"].groups] == ["fall_constraint"]
    assert scalar_value(reset["min_pulse_width"], "fall_constraint") == pytest.approx(0.115)

    clock = pin_group(library, "CLK", "obp_case_ff").get_group("timing")
    assert plain(clock["timing_type"]) == "min_pulse_width"
    assert scalar_value(clock, "rise_constraint") == pytest.approx(0.112)
    assert scalar_value(clock, "fall_constraint") == pytest.approx(0.131)

    clear = [group for group in pin_group(library, "Q", "obp_case_ff").get_groups("timing")
             if plain(group["related_pin"]) == "RESET_B"]
    assert [group.group_name for group in clear[0].groups] == ["cell_fall", "fall_transition"]


# leakage

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_leakage_mean_and_states(tmp_path, order):
    case = load_case()
    states = [{"when": "!A", "value": 212.5}, {"when": "A", "value": 187.25}]
    case["leakage"] = [states[number] for number in order]
    cell = cell_group(read_text(tmp_path, write(tmp_path, case)))
    assert cell["cell_leakage_power"] == pytest.approx(199.875)
    written = {plain(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert written == {"!A": 212.5, "A": 187.25}


# cell order

def test_cells_sorted_by_name(tmp_path):
    first = load_case()
    second = load_case()
    second["cell"] = "obp_case_0"
    texts = [write(tmp_path, *cases) for cases in ((first, second), (second, first))]
    assert texts[0] == texts[1]
    assert texts[0].index("cell (obp_case_0)") < texts[0].index("cell (obp_case_1)")
    assert texts[0].count("lu_table_template (delay_5x4)") == 1


# refused input

def test_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nothing.json: cannot read"):
        liberty.write_library([tmp_path / "nothing.json"], CORNER, tmp_path / "out.lib")


@pytest.mark.parametrize("text,message", [
    ("{\"format\": 1, \"cell\": ", "not valid JSON"),
    (CASE.read_text().replace("23.5872", "NaN"), "NaN is not a number"),
    ("[1, 2]", "expected an object, found list"),
])
def test_garbled_json(tmp_path, text, message):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write_library([path], CORNER, tmp_path / "out.lib")


def remove(key):
    return lambda case: case.pop(key)


def set_to(value, *keys):
    def mutate(case):
        target = case
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return mutate


@pytest.mark.parametrize("mutate,message", [
    (remove("arcs"), "missing key 'arcs'"),
    (remove("thresholds"), "missing key 'thresholds'"),
    (lambda case: case["arcs"][0]["cell_rise"][1].pop(), r"cell_rise\[1\]: ragged table, 3 entries for 4"),
    (lambda case: case["power"][0]["fall_power"].pop(), "fall_power: 4 rows for 5 index_1 values"),
    (set_to([0.0186, 0.0186, 0.174, 0.6408, 2.5074], "arcs", 0, "index_1"), "index_1: not strictly increasing"),
    (set_to("23.5872", "area"), "area: expected a number"),
    (set_to(True, "pins", "A", "rise_capacitance"), "rise_capacitance: expected a number"),
    (set_to(2, "format"), "format: 2 is not format 1"),
    (set_to("ps", "units", "time"), "units.time"),
    (set_to("A&B", "leakage", 0, "when"), "names B, which is no pin"),
    (set_to("Y", "arcs", 0, "pin"), "pin 'Y' is not in pins"),
    (set_to("X", "arcs", 0, "related_pin"), "pin 'X' is not an input"),
    (set_to("positive", "arcs", 0, "timing_sense"), "timing_sense: 'positive' is not one of"),
    (lambda case: case["arcs"][0].pop("rise_transition"), "cell_rise and rise_transition must be given together"),
    (lambda case: case["arcs"].append(copy.deepcopy(case["arcs"][0])), "arcs: given twice"),
    (set_to([], "leakage"), "leakage: no states"),
    (set_to("char */ x", "run"), r"run: may not hold"),
])
def test_refused_case(tmp_path, mutate, message):
    case = load_case()
    mutate(case)
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, case)


@pytest.mark.parametrize("mutate,message", [
    (set_to({"kind": "latch", "state": "IQ", "clocked_on": "CLK", "next_state": "D", "clear": None,
             "preset": None}, "sequential"), "kind: 'latch' is not supported"),
    (lambda case: case["min_pulse_width"][1].update(low=None), "neither high nor low"),
    (set_to("setup", "constraints", 0, "timing_type"), "timing_type: 'setup' is not one of"),
    (set_to("Q", "constraints", 0, "pin"), "pin 'Q' is not an input"),
    (set_to(None, "constraints", 2, "rise_constraint"), "neither rise_constraint nor fall_constraint"),
    (set_to("CLK2", "sequential", "clocked_on"), "names CLK2, which is no pin"),
    (set_to("Q", "sequential", "state"), "clashes with a pin name"),
])
def test_refused_flop(tmp_path, mutate, message):
    case = flop_case()
    mutate(case)
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, case)


def test_other_corner(tmp_path):
    case = load_case()
    case["corner"] = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
    with pytest.raises(liberty.LibertyError, match="corner slow_1p08V_125C, the library is for corner typ_1p20V_25C"):
        write(tmp_path, case)


def test_one_cell_twice(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cell obp_case_1 is given twice"):
        write(tmp_path, load_case(), load_case())


@pytest.mark.parametrize("key,value", [("vdd", 1.08), ("temp", 125), ("process", "ss")])
def test_corner_differs_among_files(tmp_path, key, value):
    other = load_case()
    other["cell"] = "obp_case_2"
    other["corner"][key] = value
    with pytest.raises(liberty.LibertyError, match=f"{key} is .* in .*case0.json but {value} in .*case1.json"):
        write(tmp_path, load_case(), other)


def test_thresholds_differ_among_files(tmp_path):
    other = load_case()
    other["cell"] = "obp_case_2"
    other["thresholds"]["slew_low"] = 0.1
    with pytest.raises(liberty.LibertyError, match="threshold slew_low"):
        write(tmp_path, load_case(), other)


def test_command_refuses_without_writing(tmp_path, capsys):
    case = load_case()
    case["corner"]["name"] = "slow_1p08V_125C"
    out = tmp_path / "out.lib"
    assert liberty.main(["--corner", CORNER, "--out", str(out), str(dump(tmp_path, case))]) == 1
    assert "liberty: error:" in capsys.readouterr().err
    assert not out.exists()


# pulse generators

def test_pulse_case_gives_expected_file(tmp_path):
    out = tmp_path / "obp_typ.lib"
    assert liberty.main(["--corner", CORNER, "--out", str(out), str(PULSE_CASE)]) == 0
    assert out.read_bytes() == PULSE_EXPECTED.read_bytes()


def test_pulse_pin_and_arcs():
    library = liberty.read_library(PULSE_EXPECTED)
    cell = "obp_case_pgen"
    pin = pin_group(library, "P", cell)
    assert pin["pulse_clock"] == "rise_triggered_high_pulse"
    assert "function" not in pin
    assert pin["max_capacitance"] == pytest.approx(0.039)
    timings = [(plain(group["timing_type"]), plain(group["timing_sense"]), plain(group["related_pin"]),
                [table.group_name for table in group.groups]) for group in pin.get_groups("timing")]
    assert timings == [("combinational_rise", "positive_unate", "CLK", ["cell_rise", "rise_transition"]),
                       ("combinational_fall", "negative_unate", "CLK", ["cell_fall", "fall_transition"])]

    case = load_pulse_case()
    index_1, index_2, values = liberty.table(library, cell, "P", "CLK", "cell_fall")
    np.testing.assert_allclose(index_1, case["arcs"][1]["index_1"])
    np.testing.assert_allclose(index_2, case["arcs"][1]["index_2"])
    np.testing.assert_allclose(values, case["arcs"][1]["cell_fall"], rtol=1e-6)
    np.testing.assert_allclose(liberty.table(library, cell, "P", "CLK", "fall_power")[2], 0)


def test_pulse_energy_split():
    library = liberty.read_library(PULSE_EXPECTED)
    case = load_pulse_case()
    rise = liberty.table(library, "obp_case_pgen", "P", "CLK", "rise_power")[2]
    np.testing.assert_allclose(rise, case["power"][0]["rise_power"], rtol=1e-6)
    index_1, index_2, fall = liberty.table(library, "obp_case_pgen", "CLK", None, "fall_power")
    assert index_2.size == 0
    np.testing.assert_allclose(fall, case["power"][1]["fall_power"], rtol=1e-6)
    np.testing.assert_allclose(liberty.table(library, "obp_case_pgen", "CLK", None, "rise_power")[2], 0)
    template = library.get_group("power_lut_template", "passive_4")
    assert template["variable_1"] == "input_transition_time" and "variable_2" not in template
    text = PULSE_EXPECTED.read_text()
    note = " ".join(text[text.index("/* The rise_power of P"):text.index("cell (obp_case_pgen)")].split())
    assert "whole pulse" in note and "fall_power of pin CLK" in note


def test_pulse_cell_beside_a_combinational_cell(tmp_path):
    text = write(tmp_path, load_case(), load_pulse_case())
    library = read_text(tmp_path, text)
    assert plain(pin_group(library, "X")["function"]) == "A"
    assert "pulse_clock" not in pin_group(library, "X")
    assert text.count("/* The rise_power") == 1


def test_pulse_clock_states_its_least_phases_as_tables():
    library = liberty.read_library(PULSE_EXPECTED)
    case = load_pulse_case()["min_pulse_width"][0]
    timings = pin_group(library, "CLK", "obp_case_pgen").get_groups("timing")
    assert [(plain(group["timing_type"]), plain(group["related_pin"])) for group in timings] == [
        ("min_pulse_width", "CLK")]
    for name, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
        table = timings[0].get_group(name)
        assert table.args == ["mpw_4"]
        np.testing.assert_allclose(numbers(table["index_1"]), case["index_1"])
        np.testing.assert_allclose(numbers(table["values"]), case[level], rtol=1e-6)
    template = library.get_group("lu_table_template", "mpw_4")
    assert template["variable_1"] == "constrained_pin_transition" and "variable_2" not in template
    np.testing.assert_allclose(numbers(template["index_1"]), case["index_1"])


def test_flop_keeps_scalar_least_phases_beside_a_pulse_table(tmp_path):
    library = read_text(tmp_path, write(tmp_path, flop_case(), load_pulse_case()))
    clock = pin_group(library, "CLK", "obp_case_ff").get_group("timing")
    assert clock.get_group("rise_constraint").args == ["scalar"]
    assert scalar_value(clock, "rise_constraint") == pytest.approx(0.112)
    assert pin_group(library, "CLK", "obp_case_pgen").get_group("timing").get_group("rise_constraint").args == [
        "mpw_4"]


def widths(*keys):
    return ("min_pulse_width", 0, *keys)


@pytest.mark.parametrize("mutate,message", [
    (lambda case: case["min_pulse_width"][0]["high"].pop(), r"min_pulse_width\[0\].high: 3 values for 4 index_1"),
    (lambda case: case["min_pulse_width"][0]["low"].append(0.5), r"min_pulse_width\[0\].low: 5 values for 4 index_1"),
    (set_to([0.0186, 0.174, 0.0966, 0.3294], *widths("index_1")), r"index_1: not strictly increasing"),
    (set_to([0.0186, 0.0966, 0.0966, 0.3294], *widths("index_1")), r"index_1: not strictly increasing"),
    (set_to([], *widths("index_1")), r"index_1: empty"),
    (set_to([-0.0186, 0.0966, 0.174, 0.3294], *widths("index_1")), r"index_1: slews must be positive"),
    (set_to(-0.18, *widths("high", 0)), r"high\[0\]: -0.18 is not a positive width"),
    (set_to(0, *widths("low", 3)), r"low\[3\]: 0.0 is not a positive width"),
    (set_to("0.18", *widths("high", 0)), r"high\[0\]: expected a number"),
    (set_to(None, *widths("high", 0)), r"high\[0\]: expected a number"),
    (set_to("0.18, 0.25", *widths("high")), r"high: expected a list"),
    (set_to(None, *widths("low")), "needs a table of the least high and low time of CLK"),
    (set_to(None, *widths("high")), "needs a table of the least high and low time of CLK"),
    (lambda case: case["min_pulse_width"][0].pop("index_1"), r"min_pulse_width\[0\].high: expected a number"),
    (lambda case: case["min_pulse_width"][0].update(index_1=None, high=0.18, low=0.14),
     "needs a table of the least high and low time of CLK"),
    (set_to([], "min_pulse_width"), "needs a table of the least high and low time of CLK"),
    (lambda case: case.pop("min_pulse_width"), "missing key 'min_pulse_width'"),
])
def test_refused_pulse_clock_table(tmp_path, mutate, message):
    case = load_pulse_case()
    mutate(case)
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, case)


@pytest.mark.parametrize("value,message", [(-0.112, "is not a positive width"), ("0.112", "expected a number")])
def test_refused_scalar_flop_width(tmp_path, value, message):
    case = flop_case()
    case["min_pulse_width"][0]["high"] = value
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, case)


def pop_arc(number):
    return lambda case: case["arcs"].pop(number)


@pytest.mark.parametrize("mutate,message", [
    (set_to("fall_triggered_low_pulse", "pins", "P", "pulse_clock"), "pulse_clock: 'fall_triggered_low_pulse' is not"),
    (set_to("CLK", "pins", "P", "function"), "a pulse_clock pin has no function"),
    (set_to("negative_unate", "arcs", 0, "timing_sense"), "combinational_rise must be positive_unate"),
    (lambda case: case["arcs"][0].update(cell_fall=case["arcs"][1]["cell_fall"],
                                         fall_transition=case["arcs"][1]["fall_transition"]), "and no other table"),
    (pop_arc(1), r"needs one combinational_rise and one combinational_fall arc from one input"),
    (set_to("CLK", "arcs", 1, "when"), "without when"),
    (set_to("combinational_rise", "arcs", 1, "timing_type"), "combinational_rise must be positive_unate"),
    (lambda case: case["pins"]["P"].pop("pulse_clock"), "combinational_rise on pin P, which has no pulse_clock"),
    (set_to("CLK", "power", 1, "related_pin"), "relates to no other pin"),
    (set_to([0.001, 0.039], "power", 1, "index_2"), "a table over its slew only"),
    (lambda case: case["power"][1]["fall_power"].pop(), r"power\[1\].fall_power: 3 values for 4 index_1 values"),
    (lambda case: case["power"][1].update(rise_power=None, fall_power=None), r"power\[1\]: no power tables"),
    (set_to("0.0084", "power", 1, "fall_power", 0), r"fall_power\[0\]: expected a number"),
])
def test_refused_pulse_case(tmp_path, mutate, message):
    case = load_pulse_case()
    mutate(case)
    with pytest.raises(liberty.LibertyError, match=message):
        write(tmp_path, case)


# reading

def test_kit_table(kit):
    index_1, index_2, values = liberty.table(kit, "sg13g2_dlygate4sd3_1", "X", "A", "cell_rise")
    assert values.shape == (7, 7) and len(index_1) == 7 and len(index_2) == 7
    assert index_1[0] == 0.0186 and index_2[0] == 0.001
    assert values[0, 0] == 0.345051


def test_kit_table_one_index_and_scalar(kit):
    index_1, index_2, values = liberty.table(kit, "sg13g2_dfrbpq_1", "CLK", None, "rise_power")
    assert values.shape == (7,) and len(index_1) == 7 and index_2.size == 0
    index_1, index_2, values = liberty.table(kit, "sg13g2_dfrbpq_1", "Q", "RESET_B", "rise_power")
    assert values.shape == () and index_1.size == 0 and float(values) == 0


@pytest.mark.parametrize("cell,pin,related_pin,name,message", [
    ("sg13g2_nocell_1", "X", "A", "cell_rise", "no cell sg13g2_nocell_1"),
    ("sg13g2_dlygate4sd3_1", "Y", "A", "cell_rise", "no pin Y in cell sg13g2_dlygate4sd3_1"),
    ("sg13g2_dfrbpq_1", "Q", "D", "cell_rise", "no timing group sg13g2_dfrbpq_1 Q from D"),
    ("sg13g2_dfrbpq_1", "Q", "RESET_B", "cell_rise", "no cell_rise table"),
])
def test_kit_missing_entry(kit, cell, pin, related_pin, name, message):
    with pytest.raises(liberty.MissingEntryError, match=message) as caught:
        liberty.table(kit, cell, pin, related_pin, name)
    assert isinstance(caught.value, KeyError)


def test_unknown_table_name(kit):
    with pytest.raises(liberty.LibertyError, match="rise_constraint is not one of"):
        liberty.table(kit, "sg13g2_dfrbpq_1", "D", "CLK", "rise_constraint")


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_table_picks_by_when(tmp_path, order):
    case = load_case()
    case["pins"]["B"] = dict(case["pins"]["A"])
    base = case["arcs"][0]
    arcs = []
    for when, shift in ((None, 0.0), ("B", 1.0), ("!B", 2.0)):
        arc = copy.deepcopy(base)
        arc["when"] = when
        arc["cell_rise"] = [[value + shift for value in row] for row in arc["cell_rise"]]
        arcs.append(arc)
    case["arcs"] = [arcs[number] for number in order]
    library = read_text(tmp_path, write(tmp_path, case))
    first = base["cell_rise"][0][0]
    for when, shift in ((None, 0.0), ("B", 1.0), ("!B", 2.0)):
        value = liberty.table(library, CELL, "X", "A", "cell_rise", when=when)[2][0, 0]
        assert value == pytest.approx(first + shift, rel=1e-5)


def test_table_refuses_ambiguous_arc(tmp_path):
    case = load_case()
    case["pins"]["B"] = dict(case["pins"]["A"])
    arcs = [copy.deepcopy(case["arcs"][0]) for _ in range(2)]
    arcs[0]["when"], arcs[1]["when"] = "B", "!B"
    case["arcs"] = arcs
    library = read_text(tmp_path, write(tmp_path, case))
    with pytest.raises(liberty.LibertyError, match="2 of cell_rise table"):
        liberty.table(library, CELL, "X", "A", "cell_rise")


@pytest.mark.parametrize("text,message", [
    (None, "cannot read"),
    ("library (x) { cell (y) { area : 1; ", "not a Liberty file"),
])
def test_read_library_refuses(tmp_path, text, message):
    path = tmp_path / "broken.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read_library(path)


# pin capacitance of a kit cell

def test_pin_capacitance_of_the_kit_latch():
    # the kit Liberty's rise_capacitance of sg13g2_dlhrq_1 GATE, and fall_capacitance beside it
    path = liberty.kit_liberty("typ_1p20V_25C")
    assert liberty.pin_capacitance(path, "sg13g2_dlhrq_1", "GATE") == 0.00258692
    assert liberty.pin_capacitance(path, "sg13g2_dlhrq_1", "GATE", "fall_capacitance") == 0.00169151
    slow = liberty.kit_liberty("slow_1p08V_125C")
    assert liberty.pin_capacitance(slow, "sg13g2_dlhrq_1", "GATE") == 0.00242486


@pytest.fixture
def small_kit(tmp_path):
    def small_kit(old="", new=""):
        text = liberty.cut_cell(KIT_LIBERTY.read_text(), "sg13g2_dlhrq_1", "kit")
        assert old == "" or text.count(old) == 1
        path = tmp_path / "kit.lib"
        path.write_text(text.replace(old, new) if old else text)
        return path
    return small_kit


@pytest.mark.parametrize("old, new, message", [
    ("rise_capacitance : 0.00258692;", "rise_capacitance : small;", "rise_capacitance is .*small.*not a number"),
    ("rise_capacitance : 0.00258692;", "", "rise_capacitance is None, not a number"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,nf);", "capacitive_load_unit nf is neither pf nor ff"),
    ("pin (GATE) {", "pin (G) {", "no pin GATE in cell sg13g2_dlhrq_1"),
])
def test_pin_capacitance_refuses(small_kit, old, new, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.pin_capacitance(small_kit(old, new), "sg13g2_dlhrq_1", "GATE")


def test_pin_capacitance_in_ff_is_scaled(small_kit):
    path = small_kit("rise_capacitance : 0.00258692;", "rise_capacitance : 2.58692;")
    path.write_text(path.read_text().replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    assert liberty.pin_capacitance(path, "sg13g2_dlhrq_1", "GATE") == pytest.approx(0.00258692)


def test_pin_capacitance_of_a_missing_cell_or_file_fails(small_kit, tmp_path):
    with pytest.raises(liberty.LibertyError, match="has no cell sg13g2_nocell"):
        liberty.pin_capacitance(small_kit(), "sg13g2_nocell", "GATE")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.pin_capacitance(tmp_path / "nokit.lib", "sg13g2_dlhrq_1", "GATE")


# least pulse width

MIN_PULSE = Path(__file__).parent / "cases" / "bench" / "min_pulse_table.lib"
MIN_PULSE_SCALAR = Path(__file__).parent / "cases" / "bench" / "min_pulse_scalar.lib"


@pytest.fixture
def min_pulse_case(tmp_path):
    def min_pulse_case(old="", new="", source=MIN_PULSE):
        text = source.read_text()
        assert old == "" or text.count(old) >= 1
        path = tmp_path / "min_pulse.lib"
        path.write_text(text.replace(old, new) if old else text)
        return path
    return min_pulse_case


def test_min_pulse_width_of_the_kit_flop():
    widths = liberty.min_pulse_width(KIT_LIBERTY, "sg13g2_dfrbpq_1", "CLK")
    np.testing.assert_allclose(widths.index, [0.0186, 0.51636, 1.263, 2.5074])
    assert widths.at(0.0186, "high") == 0.0926208
    assert widths.at(0.0186, "low") == 0.131073
    assert widths.at(2.5074, "high") == 4.13818


def test_min_pulse_width_of_a_pin_with_a_low_time_only():
    widths = liberty.min_pulse_width(KIT_LIBERTY, "sg13g2_dfrbpq_1", "RESET_B")
    assert widths.high is None and widths.at(0.0186, "low") == 0.111847
    with pytest.raises(liberty.MissingEntryError, match="RESET_B states no least high time"):
        widths.at(0.0186, "high")


def test_min_pulse_width_table():
    widths = liberty.min_pulse_width(MIN_PULSE, "obp_pgen_1", "CLK")
    assert [widths.at(slew, "high") for slew in (0.0186, 0.3294)] == [0.15, 0.4]
    assert [widths.at(slew, "low") for slew in (0.0186, 0.3294)] == [0.2, 0.45]


def test_min_pulse_width_scalar_holds_at_any_slew():
    widths = liberty.min_pulse_width(MIN_PULSE_SCALAR, "obp_pgen_1", "CLK")
    assert widths.index.size == 0
    for slew in (0.0186, 0.2, 0.3294):
        assert widths.at(slew, "high") == 0.15 and widths.at(slew, "low") == 0.2


def test_min_pulse_width_index_from_the_template(min_pulse_case):
    path = min_pulse_case('          index_1 ("0.0186, 0.0966, 0.174, 0.3294");\n', "")
    assert "index_1" not in path.read_text().split("cell (obp_pgen_1)")[1]
    assert liberty.min_pulse_width(path, "obp_pgen_1", "CLK").at(0.174, "low") == 0.3


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_min_pulse_width_reads_rise_as_high_in_either_order(min_pulse_case, order):
    path = min_pulse_case()
    if order == "fall first":
        text = path.read_text()
        rise = text[text.index("        rise_constraint"):text.index("        fall_constraint")]
        fall_end = text.index("        }\n", text.index("        fall_constraint")) + len("        }\n")
        fall = text[text.index("        fall_constraint"):fall_end]
        path.write_text(text.replace(rise + fall, fall + rise))
        assert path.read_text().index("fall_constraint") < path.read_text().index("rise_constraint")
    widths = liberty.min_pulse_width(path, "obp_pgen_1", "CLK")
    assert widths.at(0.0966, "high") == 0.18 and widths.at(0.0966, "low") == 0.24


def test_min_pulse_width_in_ps_is_scaled(min_pulse_case):
    path = min_pulse_case('time_unit : "1ns";', 'time_unit : "1ps";')
    path.write_text(path.read_text().replace('"0.15, 0.18, 0.22, 0.4"', '"150, 180, 220, 400"')
                    .replace("0.0186, 0.0966, 0.174, 0.3294", "18.6, 96.6, 174, 329.4"))
    widths = liberty.min_pulse_width(path, "obp_pgen_1", "CLK")
    assert widths.at(0.3294, "high") == pytest.approx(0.4) and widths.at(0.0186, "low") == pytest.approx(0.0002)


def test_min_pulse_width_slew_off_the_index_fails():
    widths = liberty.min_pulse_width(MIN_PULSE, "obp_pgen_1", "CLK")
    for slew in (0.2, 0.3293, 0.6408):
        with pytest.raises(liberty.LibertyError, match=r"is not a point of the index \(0.0186, 0.0966, 0.174, 0.3294"):
            widths.at(slew, "high")


def test_min_pulse_width_missing_group_fails(min_pulse_case):
    path = min_pulse_case("timing_type : min_pulse_width;", "timing_type : setup_rising;")
    with pytest.raises(liberty.MissingEntryError, match="no min_pulse_width group on pin CLK of cell obp_pgen_1"):
        liberty.min_pulse_width(path, "obp_pgen_1", "CLK")


def test_min_pulse_width_of_a_kit_pin_without_one_fails():
    with pytest.raises(liberty.MissingEntryError, match="no min_pulse_width group on pin A of cell sg13g2_inv_1"):
        liberty.min_pulse_width(KIT_LIBERTY, "sg13g2_inv_1", "A")


@pytest.mark.parametrize("old, new, message", [
    ('"0.15, 0.18, 0.22, 0.4"', '"0.15, 0.18, short, 0.4"', "not a list of numbers"),
    ('"0.15, 0.18, 0.22, 0.4"', '"0.15, 0.18, nan, 0.4"', "are not all positive times"),
    ('"0.15, 0.18, 0.22, 0.4"', '"0.15, 0.18, -0.22, 0.4"', "are not all positive times"),
    ('"0.15, 0.18, 0.22, 0.4"', '"0.15, 0.18, 0.22"', "3 values for a 4 table"),
    ('"0.2, 0.24, 0.3, 0.45"', '"0.2, 0.24, 0.3, 0.45", "0.2, 0.24, 0.3, 0.45"', "8 values for a 4 table"),
    ('time_unit : "1ns";', 'time_unit : "1s";', "time_unit 1s is not"),
    ('pin (CLK) {', 'pin (CK) {', "no pin CLK in cell obp_pgen_1"),
    ('related_pin : "CLK";', 'related_pin : "P";', "relates to P, not to the pin itself"),
    ('"0.0186, 0.0966, 0.174, 0.3294"', '"0.0186, 0.174, 0.0966, 0.3294"', "0.174, 0.0966, 0.3294 does not rise"),
    ("_constraint (mpw_4)", "_power (mpw_4)", "min_pulse_width has neither"),
])
def test_min_pulse_width_refuses(min_pulse_case, old, new, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.min_pulse_width(min_pulse_case(old, new), "obp_pgen_1", "CLK")


def test_min_pulse_width_refuses_a_two_index_table(min_pulse_case):
    path = min_pulse_case('    variable_1 : constrained_pin_transition;\n',
                          '    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n'
                          '    index_2 ("0.0186, 0.3294");\n')
    text = path.read_text()
    for index in range(2):
        text = text.replace('          index_1 ("0.0186, 0.0966, 0.174, 0.3294");\n', "", 1)
    path.write_text(text.replace('"0.15, 0.18, 0.22, 0.4"', '"0.15, 0.18", "0.22, 0.4", "0.3, 0.3", "0.4, 0.4"')
                    .replace('"0.2, 0.24, 0.3, 0.45"', '"0.2, 0.24", "0.3, 0.45", "0.5, 0.5", "0.6, 0.6"'))
    with pytest.raises(liberty.LibertyError, match="a table over two indices"):
        liberty.min_pulse_width(path, "obp_pgen_1", "CLK")


def test_min_pulse_width_refuses_unequal_indices(min_pulse_case):
    path = min_pulse_case()
    text = path.read_text()
    fall = text.index("fall_constraint")
    text = text[:fall] + text[fall:].replace("0.0186, 0.0966, 0.174, 0.3294", "0.0186, 0.0966, 0.174, 0.6408", 1)
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="different indices"):
        liberty.min_pulse_width(path, "obp_pgen_1", "CLK")


def test_min_pulse_width_refuses_a_repeated_group(min_pulse_case):
    path = min_pulse_case()
    text = path.read_text()
    group = text[text.index("      timing () {"):text.index("\n    }\n  }\n}")]
    path.write_text(text.replace(group, group + "\n" + group))
    with pytest.raises(liberty.LibertyError, match="2 of min_pulse_width group"):
        liberty.min_pulse_width(path, "obp_pgen_1", "CLK")


def test_min_pulse_width_of_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="has no cell obp_nocell"):
        liberty.min_pulse_width(MIN_PULSE, "obp_nocell", "CLK")
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.min_pulse_width(tmp_path / "nokit.lib", "obp_pgen_1", "CLK")
