import importlib.util
import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from obpulse import datasheet, liberty
from obpulse.datasheet import DatasheetError, Table

CASES = Path(__file__).parent / "cases" / "datasheet"
CELL = "obp_case_1"
KIT_CELL = "sg13g2_dlygate4sd3_1"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
TYPICAL_LIBERTY = datasheet.KIT_LIBERTY / f"sg13g2_stdcell_{TYPICAL}.lib"

spec = importlib.util.spec_from_file_location("datasheet_make_case", CASES / "make_case.py")
make_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_case)


@pytest.fixture
def char(tmp_path):
    return make_case.write_char(tmp_path / "char")


def write(char, out, compare=KIT_CELL, cells=CASES / "cells.toml", liberty=datasheet.KIT_LIBERTY):
    return datasheet.write_datasheet(CELL, char, compare, cells, out, liberty)


def edit_run(char, corner, change):
    path = char / CELL / f"{corner}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))


def table_row(page, label, load):
    for line in page.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [label, load]:
            return cells[2:]
    raise AssertionError(f"no row {label} at {load}")


@pytest.fixture(scope="module")
def page_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    return write(make_case.write_char(folder / "char"), folder / "out")


# interpolation

SMALL = Table(slews=(0.1, 0.3, 0.7), loads=(0.01, 0.05), values=((1.0, 2.0), (3.0, 5.0), (4.0, 9.0)))


def test_bilinear_matches_hand_calculation():
    # slew 0.15 is a quarter of the way from 0.1 to 0.3, load 0.02 a quarter from 0.01 to 0.05:
    # rows give 1 + 0.25 * 1 = 1.25 and 3 + 0.25 * 2 = 3.5, then 1.25 + 0.25 * 2.25 = 1.8125
    assert SMALL.at(0.15, 0.02) == pytest.approx(1.8125, abs=1e-12)
    assert not SMALL.on_grid(0.15, 0.02)


def test_interpolation_takes_the_interval_holding_the_point():
    # slew 0.5 lies halfway between 0.3 and 0.7: 3 + 0.5 * (4 - 3) = 3.5 at load 0.01
    assert SMALL.at(0.5, 0.01) == pytest.approx(3.5, abs=1e-12)


def test_grid_point_is_the_table_value():
    assert SMALL.at(0.3, 0.05) == 5.0
    assert SMALL.on_grid(0.3, 0.05)


@pytest.mark.parametrize("slew, load, what", [
    (0.0999, 0.02, "input slew 0.0999 ns"),
    (0.7001, 0.02, "input slew 0.7001 ns"),
    (0.2, 0.0099, "load 0.0099 pF"),
    (0.2, 0.0501, "load 0.0501 pF"),
])
def test_point_outside_table_raises(slew, load, what):
    with pytest.raises(DatasheetError, match=f"{what} lies outside the table"):
        SMALL.at(slew, load)


# plot picks

@pytest.mark.parametrize("curves", [
    [[(1.0, 400.0), (300.0, 2100.0)], [(1.0, 900.0), (200.0, 2700.0)]],
    [[(1.0, 900.0), (200.0, 2700.0)], [(1.0, 400.0), (300.0, 2100.0)]],
])
def test_plot_range_takes_largest_load_and_delay_in_either_order(curves):
    assert datasheet.plot_range(curves) == (300.0, 2700.0)


@pytest.mark.parametrize("top, step", [(400.0, 50.0), (400.1, 100.0), (300.0, 50.0), (3568.0, 500.0)])
def test_axis_step_just_at_and_past_a_step(top, step):
    assert datasheet.axis_step(top) == pytest.approx(step)


# kit Liberty

def test_cut_cell_gives_the_same_tables_as_a_full_parse():
    text = TYPICAL_LIBERTY.read_text()
    full = parse_liberty(text).get_group("cell", KIT_CELL)
    cut = parse_liberty(liberty.cut_cell(text, KIT_CELL, "kit")).get_group("cell", KIT_CELL)
    assert cut["area"] == full["area"]
    for pin in ("A", "X"):
        assert str(cut.get_group("pin", pin)) == str(full.get_group("pin", pin))
    for kind, names in (("timing", datasheet.DELAY_TABLES), ("internal_power", datasheet.ENERGY_TABLES)):
        for name in names:
            cut_values = cut.get_group("pin", "X").get_group(kind).get_group(name).get_array("values")
            full_values = full.get_group("pin", "X").get_group(kind).get_group(name).get_array("values")
            assert cut_values.shape == (7, 7)
            assert (cut_values == full_values).all()


def test_kit_figures_read_from_liberty():
    kit = datasheet.read_kit(TYPICAL_LIBERTY, KIT_CELL, TYPICAL, "X", "A")
    assert kit.run == f"sg13g2_stdcell_{TYPICAL}"
    assert kit.area == 16.3296
    assert kit.leakage == pytest.approx((409.819 + 389.897) / 2)
    assert kit.tables["cell_rise"].at(0.0966, 0.039) == 0.508373
    assert kit.thresholds == (0.5, 0.2, 0.8)


def test_missing_kit_cell_is_refused(char, tmp_path):
    with pytest.raises(DatasheetError, match=f"kit Liberty sg13g2_stdcell_{TYPICAL}.lib has no cell sg13g2_nocell"):
        write(char, tmp_path / "out", compare="sg13g2_nocell")


def test_missing_kit_liberty_is_refused(char, tmp_path):
    with pytest.raises(DatasheetError, match="cannot read kit Liberty"):
        write(char, tmp_path / "out", liberty=tmp_path / "nokit")


@pytest.fixture
def small_liberty(tmp_path):
    def small_liberty(old, new, count=1):
        text = liberty.cut_cell(TYPICAL_LIBERTY.read_text(), KIT_CELL, "kit")
        assert text.count(old) == count
        text = text.replace(old, new)
        path = tmp_path / "kit.lib"
        path.write_text(text)
        return path
    return small_liberty


def test_kit_liberty_in_other_units_is_refused(small_liberty):
    path = small_liberty('time_unit : "1ns";', 'time_unit : "1ps";')
    with pytest.raises(DatasheetError, match="time_unit must be 1ns"):
        datasheet.read_kit(path, KIT_CELL, TYPICAL, "X", "A")


def test_kit_table_indexed_by_load_first_is_refused(small_liberty):
    path = small_liberty("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                         "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(DatasheetError, match="cell_rise must be indexed by input slew and then load"):
        datasheet.read_kit(path, KIT_CELL, TYPICAL, "X", "A")


def test_kit_thresholds_that_differ_between_edges_are_refused(small_liberty):
    path = small_liberty("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
    with pytest.raises(DatasheetError, match="thresholds differ between edges"):
        datasheet.read_kit(path, KIT_CELL, TYPICAL, "X", "A")


def test_kit_cell_without_leakage_states_is_refused(small_liberty):
    path = small_liberty("    leakage_power () {", "    leakage_state () {", count=2)
    with pytest.raises(DatasheetError, match=f"cell {KIT_CELL} has no leakage_power state"):
        datasheet.read_kit(path, KIT_CELL, TYPICAL, "X", "A")


def test_kit_without_the_output_pin_is_refused():
    with pytest.raises(DatasheetError, match=f"cell {KIT_CELL} has no pin Y"):
        datasheet.read_kit(TYPICAL_LIBERTY, KIT_CELL, TYPICAL, "Y", "A")


def test_kit_without_the_arc_is_refused():
    with pytest.raises(DatasheetError, match="needs one timing group from B"):
        datasheet.read_kit(TYPICAL_LIBERTY, KIT_CELL, TYPICAL, "X", "B")


# characterisation results

def test_missing_run_is_refused(char, tmp_path):
    (char / CELL / f"{SLOW}.json").unlink()
    with pytest.raises(DatasheetError, match=f"{SLOW}.json: no characterisation result for {CELL} at {SLOW}"):
        write(char, tmp_path / "out")


def test_run_of_another_cell_is_refused(char, tmp_path):
    edit_run(char, TYPICAL, lambda data: data.update(cell="obp_other_1"))
    with pytest.raises(DatasheetError, match=f"holds cell obp_other_1, not {CELL}"):
        write(char, tmp_path / "out")


def test_run_of_another_corner_is_refused(char, tmp_path):
    edit_run(char, SLOW, lambda data: data["corner"].update(name=TYPICAL))
    with pytest.raises(DatasheetError, match=f"holds corner {TYPICAL}, not {SLOW}"):
        write(char, tmp_path / "out")


def test_garbled_run_is_refused(char, tmp_path):
    path = char / CELL / f"{TYPICAL}.json"
    path.write_text(path.read_text()[:500])
    with pytest.raises(DatasheetError, match=f"{TYPICAL}.json: not valid JSON"):
        write(char, tmp_path / "out")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("run"), "missing key 'run'"),
    (lambda data: data.update(area="large"), r"area: expected a number"),
    (lambda data: data["arcs"][0]["cell_fall"][1].pop(), r"cell_fall\[1\]: ragged table"),
    (lambda data: data["power"][0]["rise_power"].pop(), "rise_power: 4 rows for 5 index_1 values"),
    (lambda data: data["arcs"][0]["index_2"].reverse(), "index_2: not strictly increasing"),
    (lambda data: data["units"].update(time="ps"), "the library is written in ns"),
    (lambda data: data.update(leakage=[]), "leakage: no states"),
    (lambda data: data.update(power=[]), "needs one power entry from A to X"),
])
def test_malformed_run_is_refused(char, tmp_path, change, message):
    edit_run(char, TYPICAL, change)
    with pytest.raises(DatasheetError, match=message):
        write(char, tmp_path / "out")


def test_run_at_other_slew_thresholds_than_the_kit_is_refused(char, tmp_path):
    edit_run(char, SLOW, lambda data: data["thresholds"].update(slew_low=0.1, slew_high=0.9))
    with pytest.raises(DatasheetError, match="measures at thresholds"):
        write(char, tmp_path / "out")


def test_run_at_another_temperature_than_the_kit_is_refused(char, tmp_path):
    edit_run(char, SLOW, lambda data: data["corner"].update(temp=100))
    with pytest.raises(DatasheetError, match="is at 1.08 V and 100.0 C"):
        write(char, tmp_path / "out")


def test_cell_missing_from_cell_list_is_refused(char, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[obp_dly_1]\ninputs = ["A"]\noutputs = ["X"]\n')
    with pytest.raises(DatasheetError, match=rf"has no table \[{CELL}\]"):
        write(char, tmp_path / "out", cells=cells)


# page and plot

def test_page_matches_expected(page_files):
    page, svg = page_files
    assert page.read_text() == (CASES / f"{CELL}.md").read_text()
    assert svg.read_text() == (CASES / f"{CELL}_delay.svg").read_text()


def test_page_figures_by_hand(page_files):
    page = page_files[0].read_text()

    # make_case.py of the characterisation case: delay = d0 + k_slew * slew + r * load, in ns;
    # the slow case is 1.6 times the typical one, and 10 fF is interpolated at typical only
    rise = table_row(page, "Rise delay (ps)", "39.00")
    assert rise[0] == f"{(0.55 + 0.12 * 0.174 + 5.2 * 0.039) * 1000:.1f}" == "773.7"
    assert rise[3] == f"{1.6 * (0.55 + 0.12 * 0.174 + 5.2 * 0.039) * 1000:.1f}" == "1237.9"
    fall = table_row(page, "Fall delay (ps)", "10.00")
    assert fall[0] == f"{(0.98 + 0.21 * 0.174 + 4.1 * 0.010) * 1000:.1f}" == "1057.5"

    # kit: cell_rise at slew 0.174 and load 0.039 is 0.53849 ns, leakage the mean of 409.819 and 389.897 pW
    assert rise[1] == "538.5"
    assert rise[2] == f"{773.68 / 538.49:.2f}"
    assert table_row(page, "Leakage (pW)", "")[:2] == ["199.9", "399.9"]

    # 23.5872 um2 over the 3.78 um row is 6.24 um, 13 sites of 0.48 um; the kit's 16.3296 um2 is 9
    assert table_row(page, "Sites", "")[:3] == ["13", "9", "1.44"]


def test_page_names_generator_and_every_run(page_files):
    page = page_files[0].read_text()
    assert page.splitlines()[0].startswith("<!-- generated by obpulse/datasheet.py")
    for corner in (TYPICAL, SLOW):
        assert f"run `char {CELL}/{corner} netlist 0123456789ab ngspice-45`" in page
        assert f"kit Liberty sg13g2_stdcell_{corner}" in page
    assert f"This applies to {CELL} at {TYPICAL} (10.00 fF), {KIT_CELL} at {TYPICAL} (10.00 fF)" in page


def test_slew_off_the_grid_is_interpolated_and_said_so(char, tmp_path):
    def drop_slew(data):
        for entry in data["arcs"] + data["power"]:
            row = entry["index_1"].index(0.174)
            del entry["index_1"][row]
            for name in datasheet.DELAY_TABLES + datasheet.ENERGY_TABLES:
                if name in entry:
                    del entry[name][row]

    edit_run(char, TYPICAL, drop_slew)
    page = write(char, tmp_path / "out")[0].read_text()
    assert (f"{CELL} at {TYPICAL} (1.00, 10.00 and 39.00 fF, its tables having no input slew of 174.0 ps)"
            in page)

    # the tables are linear in slew, so interpolation between 96.6 and 640.8 ps gives the same figure
    assert table_row(page, "Rise delay (ps)", "39.00")[0] == "773.7"


def test_missing_description_leaves_the_sentence_out(char, tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[{CELL}]\ninputs = ["A"]\noutputs = ["X"]\n')
    page = write(char, tmp_path / "out", cells=cells)[0].read_text()
    expected = (CASES / f"{CELL}.md").read_text().splitlines()
    assert page.splitlines() == expected[:3] + expected[5:]
    assert expected[3].startswith(f"{CELL} is a non-inverting delay")


def test_plot_is_xml_with_one_polyline_per_curve(page_files):
    svg_text = page_files[1].read_text()
    assert svg_text.splitlines()[0].startswith("<!-- generated by obpulse/datasheet.py")
    root = ElementTree.fromstring(svg_text)
    namespace = "{http://www.w3.org/2000/svg}"
    polylines = root.findall(f"{namespace}polyline")
    assert len(polylines) == 8
    texts = [element.text for element in root.iter(f"{namespace}text")]
    for cell in (CELL, KIT_CELL):
        for name in ("cell_rise", "cell_fall"):
            for corner in (TYPICAL, SLOW):
                assert f"{cell} {name} {corner}" in texts
    assert "load (fF)" in texts and "delay (ps)" in texts

    # the slow case has a 10 fF grid point more than the typical one
    counts = sorted(len(polyline.get("points").split()) for polyline in polylines)
    assert counts == [4, 4, 5, 5, 7, 7, 7, 7]


def test_command_line_writes_page_and_plot(char, tmp_path, capsys):
    out = tmp_path / "out"
    code = datasheet.main([CELL, "--char", str(char), "--compare", KIT_CELL, "--cells", str(CASES / "cells.toml"),
                           "--out", str(out)])
    assert code == 0
    assert (out / f"{CELL}.md").read_text() == (CASES / f"{CELL}.md").read_text()
    assert f"wrote {out / f'{CELL}_delay.svg'}" in capsys.readouterr().out


def test_command_line_reports_an_error(char, tmp_path, capsys):
    code = datasheet.main([CELL, "--char", str(char), "--compare", "sg13g2_nocell",
                           "--cells", str(CASES / "cells.toml"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert "datasheet: error: kit Liberty" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
