import json
from pathlib import Path

import numpy as np
import pytest

from obpulse import liberty, pulse_timing
from obpulse.pulse_timing import TimingError

CASES = Path(__file__).parent / "cases"
PULSE_CASE = CASES / "char" / "obp_case_pulse_typ.json"
CORNER = "typ_1p20V_25C"
KIT = liberty.kit_liberty(CORNER)


def case_as_pgen(shift=0.0):
    """The pulse case under the name that the chain netlist instantiates, its arcs moved by `shift` ns."""
    case = json.loads(PULSE_CASE.read_text())
    case["cell"] = "obp_pgen_1"
    for arc in case["arcs"]:
        for name in ("cell_rise", "cell_fall"):
            if name in arc:
                arc[name] = [[value + shift for value in row] for row in arc[name]]
    return case


def write_library(folder, case, name="obp.lib"):
    source = folder / f"{name}.json"
    source.write_text(json.dumps(case))
    liberty.write_library([source], CORNER, folder / name)
    return folder / name


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    path = write_library(folder, case_as_pgen())
    return pulse_timing.run_sta(KIT, path), liberty.read_library(path)


def test_latches_open_at_p_rise_and_close_at_p_fall(timed):
    text, library = timed
    windows = pulse_timing.latch_windows(text, library)
    assert [window.latch for window in windows] == ["upper", "lower"]
    case = case_as_pgen()
    for window in windows:
        assert window.borrow
        # P carries two GATE pins of about 2.5 fF, so each edge lies between the table's first two loads
        assert case["arcs"][0]["cell_rise"][0][0] < window.opening < case["arcs"][0]["cell_rise"][0][1]
        assert case["arcs"][1]["cell_fall"][0][0] < window.closing < case["arcs"][1]["cell_fall"][0][1]


@pytest.mark.parametrize("shift,passes", [(0.00009, True), (0.00011, False), (-0.00011, False)])
def test_delay_against_the_liberty_table(timed, tmp_path, shift, passes):
    text, _ = timed
    library = liberty.read_library(write_library(tmp_path, case_as_pgen(shift)))
    if passes:
        pulse_timing.latch_windows(text, library)
        return
    with pytest.raises(TimingError, match="where cell_rise gives"):
        pulse_timing.latch_windows(text, library)


def test_hold_timed_against_p_rising_fails(timed):
    text, library = timed
    start = text.index("Endpoint: upper (positive level-sensitive latch clocked by clk')")
    edited = text[:start] + text[start:].replace(" v pulser/P ", " ^ pulser/P ", 1)
    with pytest.raises(TimingError, match=r"hold check at upper/D is not timed against v pulser/P"):
        pulse_timing.latch_windows(edited, library)


def test_latch_without_borrowing_fails(timed):
    text, library = timed
    edited = text.replace("Time Borrowing Information", "Time Information", 1)
    with pytest.raises(TimingError, match="borrows no time"):
        pulse_timing.latch_windows(edited, library)


def test_without_pulse_clock_the_check_fails(tmp_path):
    """Without pulse_clock on P, OpenSTA 3.1.0 reports no setup check at either latch and then
    stops with a segmentation fault in report_clock_min_period."""
    path = write_library(tmp_path, case_as_pgen())
    path.write_text(path.read_text().replace("      pulse_clock : rise_triggered_high_pulse;\n", ""))
    with pytest.raises(TimingError, match="exit status|setup checks at upper/D in the report, not one"):
        pulse_timing.latch_windows(pulse_timing.run_sta(KIT, path), liberty.read_library(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(TimingError, match="is missing"):
        pulse_timing.run_sta(KIT, tmp_path / "none.lib")


def test_sta_error_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (broken) {\n  cell (obp_pgen_1) {\n")
    with pytest.raises(TimingError, match="sta on"):
        pulse_timing.run_sta(KIT, path)


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("Path Type: max", "Path Type: most", 1), "without endpoint, path type"),
    (lambda text: text.replace("0.018600 ", "0.0x8600 ", 1), "is not a number"),
    (lambda text: text.replace("0.018600 ", "0.018600  0.1 ", 1), "cannot place"),
    (lambda text: text.replace("  data arrival time", "  data ready time"), "no required time or slack"),
])
def test_garbled_report_fails(timed, edit, message):
    text, library = timed
    with pytest.raises(TimingError, match=message):
        pulse_timing.latch_windows(edit(text), library)


def test_empty_report_fails(timed):
    with pytest.raises(TimingError, match="0 setup checks at upper/D"):
        pulse_timing.latch_windows("", timed[1])


def test_interpolate_inside_and_outside():
    index_1, index_2 = np.array([0.0, 1.0]), np.array([0.0, 2.0])
    values = np.array([[0.0, 2.0], [1.0, 3.0]])
    assert pulse_timing.interpolate(index_1, index_2, values, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(TimingError, match="outside the table"):
        pulse_timing.interpolate(index_1, index_2, values, 0.5, 2.1)
