import importlib.util
import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from obpulse import bench, datasheet, pulse_points, spice
from obpulse.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CELL = "obp_pgen_1"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
SVG = "{http://www.w3.org/2000/svg}"

spec = importlib.util.spec_from_file_location("datasheet_make_case", CASES / "make_case.py")
make_case = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_case)


@pytest.fixture
def case(tmp_path):
    return make_case.write_pulse(tmp_path / "case")


def write(case, out, cells=CASES / "cells.toml", extracted="extracted"):
    return datasheet.write_pulse_datasheet(CELL, case / "char", cells, out, case / "window.json",
                                           case / "energy.json", case / "points.json",
                                           None if extracted is None else case / extracted)


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1))


def table_row(page, *labels):
    for line in page.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:len(labels)] == list(labels):
            return cells[len(labels):]
    raise AssertionError(f"no row {labels}")


@pytest.fixture(scope="module")
def page_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    return make_case.write_pulse_page(folder / "case", folder / "out")


# page and plot

def test_page_matches_expected(page_files):
    page, svg = page_files
    assert page.read_text() == (CASES / f"{CELL}.md").read_text()
    assert svg.read_text() == (CASES / f"{CELL}_pulse.svg").read_text()


def test_page_figures_by_hand(page_files):
    page = page_files[0].read_text()

    # make_case.py: cell_rise = 0.08 + 0.35 slew + 2.0 load and cell_fall = 0.24 + 0.30 slew + 4.5 load in ns,
    # 1.7 times at the slow corner
    rise = 0.08 + 0.35 * 0.0186 + 2.0 * 0.001
    fall = 0.24 + 0.30 * 0.0186 + 4.5 * 0.001
    assert table_row(page, "Rise delay (ps)", "18.6", "1.00") == [f"{rise * 1000:.1f}", f"{1.7 * rise * 1000:.1f}"]
    assert table_row(page, "Pulse width (ps)", "18.6", "1.00") == [f"{(fall - rise) * 1000:.1f}",
                                                                   f"{1.7 * (fall - rise) * 1000:.1f}"] \
        == ["161.6", "274.7"]
    wide = (0.24 + 0.30 * 0.3294 + 4.5 * 0.039) - (0.08 + 0.35 * 0.3294 + 2.0 * 0.039)
    assert table_row(page, "Pulse width (ps)", "329.4", "39.00")[0] == f"{wide * 1000:.1f}" == "241.0"
    # rise_power = 0.027 - 0.004 slew + 0.01 load pJ, 0.8 times at slow; CLK fall energy 0.0092 - 0.001 slew
    energy = (0.027 - 0.004 * 0.3294 + 0.01 * 0.039) * 1000
    assert table_row(page, "Pulse energy (fJ)", "329.4", "39.00") == [f"{energy:.2f}", f"{0.8 * energy:.2f}"]
    assert table_row(page, "CLK fall energy (fJ)", "18.6", "") == ["9.18", "7.35"]
    assert table_row(page, "Leakage (pW)", "", "") == [f"{(245 + 395) / 2:.1f}", f"{4 * (245 + 395) / 2:.1f}"]
    assert table_row(page, "CLK", "input", "") == ["4.65 rise, 4.66 fall", "4.51 rise, 4.52 fall"]

    # window: 92 ps writes at typical, so 138 and 345 ps; widths at the four points run from 146.0 to 256.6 ps
    assert table_row(page, TYPICAL) == ["92.00", "138.00", "345.00", "146.0 to 256.6"]
    assert "lie inside the window at both corners" in page

    # energy: 31.5 fJ against 26.5 fJ with D at 0, 31.0 against 27.0 with D at 1
    assert table_row(page, "Energy, D held at 0 (fJ)")[:3] == ["31.50", "26.50", f"{31.5 / 26.5:.2f}"]
    assert table_row(page, "Energy, D held at 1 (fJ)")[:3] == ["31.00", "27.00", f"{31.0 / 27.0:.2f}"]
    assert table_row(page, "CLK capacitance, D held at 0 (fF)")[:3] == ["0.58", "3.33", f"{0.5833 / 3.3333:.2f}"]
    assert f"draws {31.0 / 27.0:.2f} to {31.5 / 26.5:.2f} times the energy per cycle" in page
    assert "The cell is 9.60 by 3.78 um, or 20 sites of the row." in page


def test_least_phases_by_hand(page_files):
    page = page_files[0].read_text()

    # make_case.py: least high 0.17 + 0.9 slew and least low 0.13 + 0.75 slew in ns, 1.7 times at the slow corner
    high, low = 0.17 + 0.9 * 0.3294, 0.13 + 0.75 * 0.3294
    assert table_row(page, "329.4") == [f"{high * 1000:.1f}", f"{low * 1000:.1f}", f"{1.7 * high * 1000:.1f}",
                                        f"{1.7 * low * 1000:.1f}"] == ["466.5", "377.1", "793.0", "641.0"]
    assert table_row(page, "18.6")[:2] == ["186.7", "143.9"]
    assert "OpenSTA 3.1.0 does not check this limit at obp_pgen_1, so a block must check its CLK phases itself." in page


def test_page_names_every_run(page_files, tmp_path):
    page = page_files[0].read_text()
    digests = make_case.standins(tmp_path)
    netlist, latch = digests["obp_pgen_1"], digests["sg13g2_dlhrq_1"]
    for corner in (TYPICAL, SLOW):
        assert f"run `char {CELL}/{corner} netlist {netlist} ngspice-45` ({corner})" in page
        assert f"run `phases {CELL}/{corner} netlist {netlist} dlhrq {latch} ngspice-45` ({corner})" in page
        assert (f"run `pgen first run to 6.5 ns {CELL}/{corner} netlist {netlist} dlhrq {latch} ngspice-45`"
                f" ({corner})") in page
        assert (f"run `energy {CELL}/{corner} netlist {netlist} dlhrq {latch} dfrbpq"
                f" {digests['sg13g2_dfrbpq_1']} ngspice-45` ({corner})") in page
    assert f"run `window {CELL} dlhrq {latch} inv4 {digests['sg13g2_inv_4']} ngspice-45`" in page
    assert page.splitlines()[0].startswith("<!-- generated by obpulse/datasheet.py")


@pytest.mark.parametrize("corner, write_ps, where", [
    (SLOW, 170.0, "the least"),
    (TYPICAL, 60.0, "the greatest"),
])
def test_widths_outside_the_window_are_said_so(case, tmp_path, corner, write_ps, where):
    # 170 ps at slow puts the lower end at 255 ps, over the least width of 248.3 ps; 60 ps at typical
    # puts the upper end at 225 ps, under the greatest width of 256.6 ps
    def change(data):
        entry = data["corners"][corner]
        entry.update(write_ps=write_ps, lower_ps=1.5 * write_ps, upper_ps=2.5 * 1.5 * write_ps)
        entry["cases"][1].update(write_ps=write_ps, failing_ps=write_ps - 1.5)
        entry["cases"][0].update(write_ps=write_ps - 5, failing_ps=write_ps - 6.5)

    edit(case / "window.json", change)
    page = write(case, tmp_path / "out")[0].read_text()
    assert f"do not all lie inside the window at {corner}." in page, where


def test_plot_has_both_panels_with_every_curve(page_files):
    root = ElementTree.fromstring(page_files[1].read_text())
    polylines = root.findall(f"{SVG}polyline")
    assert len(polylines) == 2 * 2 * 4
    titles = sorted(polyline.find(f"{SVG}title").text for polyline in polylines)
    assert titles == sorted(f"{name} {label} {corner}" for name in ("CLK", "pint", "n", "P")
                            for label in ("P unloaded", "P at max_capacitance") for corner in (TYPICAL, SLOW))
    assert all(len(polyline.get("points").split()) == 111 for polyline in polylines)
    dashed = [polyline.find(f"{SVG}title").text for polyline in polylines if polyline.get("stroke-dasharray")]
    assert all(title.endswith(SLOW) for title in dashed) and len(dashed) == 8
    texts = [element.text for element in root.iter(f"{SVG}text")]
    for label in ("CLK", "pint", "n", "P", TYPICAL, SLOW, "P unloaded", "P at max_capacitance", "voltage (V)"):
        assert label in texts


def test_plot_scales_take_the_extremes_of_either_corner(case):
    columns = {}
    for corner in (TYPICAL, SLOW):
        columns[corner] = pulse_points.load(case / "points.json", corner)[2]
    columns[SLOW] = {**columns[SLOW], "n_load": [-0.05] + columns[SLOW]["n_load"][1:]}
    columns[TYPICAL] = {**columns[TYPICAL], "pint_bare": [1.35] + columns[TYPICAL]["pint_bare"][1:]}
    first = datasheet.render_pulse_svg(CELL, columns, [])
    second = datasheet.render_pulse_svg(CELL, dict(reversed(columns.items())), [])
    ticks = [re.findall(r'text-anchor="end">([-0-9.]+)<', svg) for svg in (first, second)]
    # one set of ticks for each panel
    assert ticks[0] == ticks[1] == 2 * ["0.0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2", "1.4"]
    for svg in (first, second):
        levels = [float(pair.split(",")[1]) for points in re.findall(r'points="([^"]*)"', svg)
                  for pair in points.split()]
        # the box runs from y 60 at 1.4 V to 360 at the undershoot of -0.05 V, so 1.35 V lies at 70.34
        assert min(levels) == pytest.approx(60 + 300 * 0.05 / 1.45, abs=0.01)
        assert max(levels) == pytest.approx(360.0)


def test_command_line_writes_the_pulse_page(case, tmp_path, capsys):
    out = tmp_path / "out"
    code = datasheet.main([CELL, "--char", str(case / "char"), "--cells", str(CASES / "cells.toml"), "--out", str(out),
                           "--window", str(case / "window.json"), "--energy", str(case / "energy.json"),
                           "--points", str(case / "points.json"), "--extracted", str(case / "extracted")])
    assert code == 0
    assert (out / f"{CELL}.md").read_text() == (CASES / f"{CELL}.md").read_text()
    assert f"wrote {out / f'{CELL}_pulse.svg'}" in capsys.readouterr().out


def test_one_arc_cell_without_a_kit_cell_is_refused(tmp_path, capsys):
    code = datasheet.main(["obp_case_1", "--char", str(tmp_path), "--cells", str(CASES / "cells.toml"),
                           "--out", str(tmp_path / "out")])
    assert code == 1
    assert "obp_case_1 is not a pulse cell, so --compare must name a kit cell" in capsys.readouterr().err


def test_kit_cell_named_for_a_pulse_page_is_refused(case, tmp_path, capsys):
    code = datasheet.main([CELL, "--char", str(case / "char"), "--cells", str(CASES / "cells.toml"),
                           "--out", str(tmp_path / "out"), "--compare", "sg13g2_dfrbpq_1"])
    assert code == 1
    assert "obp_pgen_1 is a pulse cell, whose page sets the kit flop" in capsys.readouterr().err


# refusals

def test_missing_energy_file_is_refused(case, tmp_path):
    (case / "energy.json").unlink()
    with pytest.raises(DatasheetError, match="energy file .* is missing"):
        write(case, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_garbled_points_file_is_refused(case, tmp_path):
    path = case / "points.json"
    path.write_text(path.read_text()[:1000])
    with pytest.raises(DatasheetError, match="points file .*points.json: "):
        write(case, tmp_path / "out")


def test_missing_window_corner_is_refused(case, tmp_path):
    edit(case / "window.json", lambda data: data["corners"].pop(SLOW))
    with pytest.raises(DatasheetError, match=f"no corner {SLOW}"):
        write(case, tmp_path / "out")


def test_missing_characterisation_is_refused(case, tmp_path):
    (case / "char" / CELL / f"{SLOW}.json").unlink()
    with pytest.raises(DatasheetError, match=f"no characterisation result for {CELL} at {SLOW}"):
        write(case, tmp_path / "out")


def test_characterisation_of_a_one_arc_cell_is_refused(case, tmp_path):
    data = json.loads(make_case.TYPICAL.read_text())
    data["cell"] = CELL
    (case / "char" / CELL / f"{TYPICAL}.json").write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match=r"a pulse page needs one input and one output with pulse_clock"
                                             r" rise_triggered_high_pulse, found inputs \['A'\] and outputs \['X'\]"):
        write(case, tmp_path / "out")


def test_runs_of_different_netlists_are_refused(case, tmp_path):
    edit(case / "points.json", lambda data: data["corners"][SLOW].update(
        run=re.sub(r"netlist \w+", "netlist 0123456789ab", data["corners"][SLOW]["run"])))
    with pytest.raises(DatasheetError, match="the runs name different netlists of obp_pgen_1: .* 0123456789ab in"
                                             " `pgen first run"):
        write(case, tmp_path / "out")


def test_run_without_a_netlist_digest_is_refused(case, tmp_path):
    edit(case / "energy.json", lambda data: data["corners"][TYPICAL].update(
        run=re.sub(r" dfrbpq \w+", "", data["corners"][TYPICAL]["run"])))
    with pytest.raises(DatasheetError, match="should name one dfrbpq digest, found 0"):
        write(case, tmp_path / "out")


def test_netlist_changed_since_the_runs_is_refused(case, tmp_path):
    (case / "extracted" / "sg13g2_dfrbpq_1.spice").write_text("* another extraction\n")
    with pytest.raises(DatasheetError, match="but .*sg13g2_dfrbpq_1.spice is [0-9a-f]{12}: rerun them on it"):
        write(case, tmp_path / "out")
    assert write(case, tmp_path / "apart", extracted=None)[0].read_text() == (CASES / f"{CELL}.md").read_text()


@pytest.mark.parametrize("change,message", [
    (lambda data: data["min_pulse_width"][0].update(low=None), "needs a table of the least high and low time"),
    (lambda data: data.pop("min_pulse_width_search"), "min_pulse_width_search needs a one-line run starting 'phases'"),
    (lambda data: data["min_pulse_width_search"].update(run="phases obp_pgen_1\nnetlist"), "needs a one-line run"),
    (lambda data: data["min_pulse_width_search"].pop("window"), "needs a one-line run starting 'window'"),
    (lambda data: data["min_pulse_width_search"].update(window="window obp_pgen_1 dlhrq 0123456789ab"),
     "were searched in window run `window obp_pgen_1 dlhrq 0123456789ab`"),
    (lambda data: data["min_pulse_width_search"].update(
        run=re.sub(r"dlhrq \w+", "dlhrq 0123456789ab", data["min_pulse_width_search"]["run"])),
     "the runs name different netlists of sg13g2_dlhrq_1"),
    (lambda data: data["min_pulse_width"][0].update(index_1=[0.0186, 0.0966, 0.174, 0.3]),
     "tabled over different CLK slews at the corners"),
])
def test_garbled_least_phases_are_refused(case, tmp_path, change, message):
    edit(case / "char" / CELL / f"{SLOW}.json", change)
    with pytest.raises(DatasheetError, match=message):
        write(case, tmp_path / "out")


def test_missing_netlist_is_refused(case, tmp_path):
    (case / "extracted" / "sg13g2_inv_4.spice").unlink()
    with pytest.raises(DatasheetError, match="sg13g2_inv_4.spice: cannot read"):
        write(case, tmp_path / "out")


def test_energy_run_at_another_supply_is_refused(case, tmp_path):
    edit(case / "energy.json", lambda data: data["corners"][SLOW].update(vdd=1.2))
    with pytest.raises(DatasheetError, match=f"the energy run of {SLOW} is at 1.2 V"):
        write(case, tmp_path / "out")


def test_area_off_the_site_grid_is_refused(case, tmp_path):
    for corner in (TYPICAL, SLOW):
        edit(case / "char" / CELL / f"{corner}.json", lambda data: data.update(area=36.5))
    with pytest.raises(DatasheetError, match="area 36.5 um2 is not a whole number of 0.48 um sites"):
        write(case, tmp_path / "out")


def test_page_of_another_cell_is_refused(case, tmp_path):
    with pytest.raises(DatasheetError, match="the pulse page is written for obp_pgen_1"):
        datasheet.write_pulse_datasheet("obp_case_1", case / "char", CASES / "cells.toml", tmp_path / "out",
                                        case / "window.json", case / "energy.json", case / "points.json")


# points file and the cut bench deck

@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"][TYPICAL]["columns"].pop("n_load"), "columns must be time_ps, CLK"),
    (lambda data: data["corners"][TYPICAL]["columns"]["P_bare"].pop(), "column P_bare is not 111 or more"),
    (lambda data: data["corners"][TYPICAL]["columns"]["time_ps"].reverse(), "time_ps does not rise"),
    (lambda data: data["corners"][TYPICAL]["columns"]["CLK"].__setitem__(3, float("nan")),
     "column CLK is not 111 or more finite numbers"),
    (lambda data: data["corners"][TYPICAL].update(vdd=0), "vdd 0 is not a supply"),
    (lambda data: data.update(cell="obp_pgen_2"), "not a points file of obp_pgen_1"),
    (lambda data: data.update(cut_ns=60.0), "cut_ns is 60.0, not 6.5"),
])
def test_garbled_points_are_refused(case, change, message):
    edit(case / "points.json", change)
    with pytest.raises(pulse_points.PointsError, match=message):
        pulse_points.load(case / "points.json", TYPICAL)


@pytest.fixture(scope="module")
def typical():
    return spice.corners(ROOT / "signoff" / "obpulse.limits.toml")[TYPICAL]


def test_cut_deck_differs_from_the_first_run_only_in_its_stop(typical, tmp_path):
    whole = bench.pgen_deck(typical, tmp_path / "pgen.spice", [tmp_path / "latch.spice"], ROOT / bench.PGEN_DECK,
                            last="fast").splitlines()
    cut = pulse_points.cut_deck(typical, tmp_path / "pgen.spice", [tmp_path / "latch.spice"],
                                ROOT / bench.PGEN_DECK).splitlines()
    changed = [(before, after) for before, after in zip(whole, cut) if before != after]
    assert len(whole) == len(cut) and changed == [("tran 2p 60n 0 10p", "tran 2p 6.5n 0 10p")]


@pytest.mark.parametrize("old, new, message", [
    ("tran 2p 60n 0 10p\nwrite pgen_fast", "tran 2p 6.4n 0 10p\nwrite pgen_fast", "stops at 6.4n, not after 6.5 ns"),
    ("tran 2p 60n 0 10p\nwrite pgen_fast", "tran 2p 60ns 0 10p\nwrite pgen_fast", "stops at 60ns, not after 6.5 ns"),
    ("tran 2p 60n 0 10p\nwrite pgen_fast", "tran 2p 60n\nwrite pgen_fast", "is not tran STEP STOP START MAX"),
    ("tran 2p 60n 0 10p\nwrite pgen_fast", "tran 2p 1n 0 10p\ntran 2p 60n 0 10p\nwrite pgen_fast",
     "should hold one tran line, found 2"),
])
def test_cut_deck_refuses_a_first_run_it_cannot_cut(typical, tmp_path, old, new, message):
    text = (ROOT / bench.PGEN_DECK).read_text()
    assert text.count(old) == 1
    deck = tmp_path / "pgen.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(pulse_points.PointsError, match=message):
        pulse_points.cut_deck(typical, tmp_path / "pgen.spice", [tmp_path / "latch.spice"], deck)


def test_missing_netlist_fails_the_points_command(tmp_path, capsys):
    assert pulse_points.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "obp_pgen_1.spice is missing" in capsys.readouterr().err


def test_netlist_rewritten_during_the_points_runs_is_refused(tmp_path, monkeypatch):
    for name in (CELL, *bench.PGEN_KIT):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name}\n.ends {name}\n")

    def rewrite(jobs, workers=None):
        (tmp_path / "sg13g2_dlhrq_1.spice").write_text("* extracted again\n")
        return [None for _ in jobs]

    monkeypatch.setattr(spice, "run_all", rewrite)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    corners = spice.corners(ROOT / "signoff" / "obpulse.limits.toml")
    with pytest.raises(pulse_points.PointsError, match="the netlists changed during the runs"):
        pulse_points.run(corners, tmp_path, tmp_path / "runs", deck=ROOT / bench.PGEN_DECK)
