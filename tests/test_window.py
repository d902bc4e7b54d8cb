import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from obpulse import characterise, window
from obpulse.spice import Corner, Result
from obpulse.characterise import CharError
from obpulse.window import Case, Outcome, Search, SearchError, WindowError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "window"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs")
KIT_LIBERTY = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


def linear(limit, offset=0.01):
    """A trial function whose GATE width is the span less `offset` and which writes from `limit` on."""
    def evaluate(pending):
        found = []
        for _, span in pending:
            width = span - offset if span > offset else None
            found.append(Outcome(width is not None and width >= limit, width))
        return found
    return evaluate


# search

@pytest.mark.parametrize("limit", [0.0801, 0.1234, 0.2999])
def test_search_closes_within_two_ps_of_gate_width(limit):
    search = Search("typ, input slew 18.6 ps, data 1", 0.0155)
    window.close([search], linear(limit))
    written, failing = search.result
    assert failing < limit <= written
    assert written - failing <= window.CLOSING + 1e-12
    assert len(search.points) <= window.TRIALS


def test_search_closes_at_two_ps_and_not_just_past():
    closed = Search("closed", 0.0, points={0.080: Outcome(False, 0.080), 0.082: Outcome(True, 0.082)})
    assert closed.proposals() == [] and closed.result == (0.082, 0.080)
    open_ = Search("open", 0.0, points={0.080: Outcome(False, 0.07999), 0.082: Outcome(True, 0.082)})
    assert open_.proposals() == [pytest.approx(0.081)] and open_.result is None


def test_failing_trial_under_half_vdd_counts_as_zero_width():
    search = Search("runt", 0.0, points={0.001: Outcome(False, None), 0.002: Outcome(True, 0.0015)})
    assert search.proposals() == [] and search.result == (0.0015, 0.0)


def test_searches_side_by_side_share_each_round():
    searches = [Search("first", 0.0155), Search("second", 0.0155)]
    sizes = []

    def evaluate(pending):
        sizes.append(len(pending))
        return [linear(0.15 if search is searches[0] else 0.09)([(search, span)])[0] for search, span in pending]

    window.close(searches, evaluate)
    assert sizes[0] == 2 * window.CHUNK
    assert searches[0].result[0] >= 0.15 > searches[0].result[1]
    assert searches[1].result[0] >= 0.09 > searches[1].result[1]


def test_search_that_never_writes_fails_after_its_trial_count():
    search = Search("slow_1p08V_125C, input slew 18.6 ps, data 0", 0.27, trials=10)
    with pytest.raises(SearchError, match=r"slow_1p08V_125C, input slew 18.6 ps, data 0: .*no trial writes"):
        window.close([search], linear(5.0))
    assert len(search.points) == 10


def test_search_with_a_jump_in_gate_width_fails():
    def jump(pending):
        return [Outcome(span >= 0.1, 0.15 if span >= 0.1 else 0.05) for _, span in pending]

    search = Search("typ_1p20V_25C, input slew 18.6 ps, data 1", 0.0155, trials=12)
    with pytest.raises(SearchError, match=r"typ_1p20V_25C, input slew 18.6 ps, data 1: the search does not close"):
        window.close([search], jump)
    assert len(search.points) == 12


def test_search_that_cannot_split_the_span_fails_before_its_count():
    def jump(pending):
        return [Outcome(span >= 0.1, 0.15 if span >= 0.1 else 0.05) for _, span in pending]

    search = Search("jump", 0.0155, trials=100)
    with pytest.raises(SearchError, match="does not close"):
        window.close([search], jump)
    assert len(search.points) < 100


def test_search_refuses_writes_and_failures_that_alternate():
    search = Search("alternate", 0.0, points={0.05: Outcome(True, 0.05), 0.075: Outcome(False, 0.075),
                                              0.025: Outcome(False, 0.025)})
    with pytest.raises(SearchError, match="alternate"):
        search.proposals()


def test_search_refuses_a_coarse_sweep_that_writes_at_once():
    search = Search("early", 0.1, points={0.1: Outcome(True, 0.1)})
    with pytest.raises(SearchError, match="already writes"):
        search.proposals()


def test_search_refuses_a_write_without_a_gate_pulse():
    search = Search("no pulse", 0.0, points={0.01: Outcome(False, None), 0.02: Outcome(True, None)})
    with pytest.raises(SearchError, match="under half VDD"):
        search.proposals()


def test_search_refuses_a_writing_pulse_no_wider_than_a_failing_one():
    search = Search("narrow", 0.0, points={0.01: Outcome(False, 0.05), 0.02: Outcome(True, 0.05)})
    with pytest.raises(SearchError, match="no wider"):
        search.proposals()


def test_greatest_in_both_orders():
    short, long = {"write_ps": 84.6}, {"write_ps": 92.2}
    assert window.greatest([short, long]) == 92.2
    assert window.greatest([long, short]) == 92.2
    for bad in ([], [short, {"write_ps": float("nan")}], [{"write_ps": -1.0}], [{"write_ps": "92"}]):
        with pytest.raises(WindowError):
            window.greatest(bad)


def closed_search(corner, slew, data, written, failing):
    search = Search("done", 0.0, case=Case(corner, slew, data))
    search.points = {0.01: Outcome(False, failing), 0.02: Outcome(True, written)}
    search.proposals()
    return search


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_greatest_case_of_each_corner_and_reads_back(order, tmp_path):
    searches = [closed_search(TYPICAL, 0.0186, 0, 0.0846, 0.0828), closed_search(TYPICAL, 0.0186, 1, 0.0922, 0.0904),
                closed_search(SLOW, 0.0186, 0, 0.1482, 0.1464), closed_search(SLOW, 0.0186, 1, 0.1352, 0.1333)][::order]
    result = window.report([TYPICAL.name, SLOW.name], searches, 0.039, "test")
    assert result["corners"][TYPICAL.name]["write_ps"] == 92.2
    assert result["corners"][SLOW.name]["write_ps"] == 148.2
    path = tmp_path / "window.json"
    path.write_text(json.dumps(result))
    assert window.load(path, TYPICAL.name) == (pytest.approx(138.3), pytest.approx(345.75))
    assert window.load(path, SLOW.name) == (pytest.approx(222.3), pytest.approx(555.75))


# reader

def test_reader_gives_both_ends_of_a_good_file():
    assert window.load(CASES / "good.json", "typ_1p20V_25C") == (138.0, 345.0)
    assert window.load(CASES / "good.json", "slow_1p08V_125C") == (222.0, 555.0)


@pytest.mark.parametrize("name, corner, message", [
    ("missing.json", "typ_1p20V_25C", "missing"),
    ("garbled.json", "typ_1p20V_25C", "garbled.json"),
    ("upper_not_ratio.json", "typ_1p20V_25C", "not 1.5 times"),
    ("negative_width.json", "typ_1p20V_25C", "not a positive width"),
    ("good.json", "fast_1p32V_m40C", "no corner fast_1p32V_m40C"),
])
def test_reader_refuses_bad_files(name, corner, message):
    with pytest.raises(WindowError, match=message):
        window.load(CASES / name, corner)


def edited(tmp_path, change):
    data = json.loads((CASES / "good.json").read_text())
    change(data)
    path = tmp_path / "window.json"
    path.write_text(json.dumps(data))
    return path


def typical(data):
    return data["corners"]["typ_1p20V_25C"]


@pytest.mark.parametrize("change, message", [
    (lambda data: typical(data).update(upper_ps=345.02), "not 1.5 times"),
    (lambda data: typical(data).update(lower_ps=None), "lower_ps is not a number"),
    (lambda data: typical(data)["cases"].pop(), "each driver input slew"),
    (lambda data: typical(data)["cases"].append(dict(typical(data)["cases"][0])), "each driver input slew"),
    (lambda data: typical(data)["cases"][0].update(data=2), "data 2"),
    (lambda data: typical(data)["cases"][0].update(failing_ps=87.9), "do not close within 2 ps"),
    (lambda data: typical(data)["cases"][0].update(failing_ps=90.0), "do not close"),
    (lambda data: typical(data)["cases"][0].update(failing_ps=-1.0), "not both widths"),
    (lambda data: typical(data)["cases"][1].update(write_ps=91.0, failing_ps=89.5), "not the greatest"),
    (lambda data: data.update(upper_ratio=2.0), "upper_ratio"),
    (lambda data: data.update(gate_budget_pf=0.00219), "gate_budget_pf"),
    (lambda data: data.update(latch="sg13g2_dlhq_1"), "sg13g2_dlhq_1"),
    (lambda data: data.update(format=2), "format"),
])
def test_reader_refuses_inconsistent_entries(tmp_path, change, message):
    with pytest.raises(WindowError, match=message):
        window.load(edited(tmp_path, change), "typ_1p20V_25C")


def test_reader_takes_rounding_inside_a_hundredth_of_a_ps(tmp_path):
    path = edited(tmp_path, lambda data: typical(data).update(upper_ps=345.005))
    assert window.load(path, "typ_1p20V_25C") == (138.0, 345.005)


# bench

def test_gate_budget_is_the_top_of_the_kit_rise_capacitance_range():
    text = KIT_LIBERTY.read_text()
    cell = text[text.index("cell (sg13g2_dlhrq_1)"):]
    pin = cell[cell.index("pin (GATE)"):]
    top = float(re.search(r"rise_capacitance_range\s*\(\s*\S+,\s*([0-9.]+)\s*\)", pin).group(1))
    assert round(top, 5) == window.GATE_BUDGET


def test_max_capacitance_is_read_and_must_exceed_the_latches(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[obp_pgen_1]\nmax_capacitance = 0.039\n')
    assert window.max_capacitance(path) == 0.039
    for text in ("[obp_pgen_1]\nmax_capacitance = 0.0224\n", "[obp_pgen_1]\n", "[obp_pgen_1\n"):
        path.write_text(text)
        with pytest.raises(WindowError, match="cells.toml"):
            window.max_capacitance(path)


def test_missing_netlist_says_how_to_make_it(tmp_path):
    with pytest.raises(CharError, match="signoff extract signoff/obpulse.toml sg13g2_dlhrq_1 sg13g2_inv_4"):
        characterise.extracted_netlists(tmp_path, (window.LATCH, window.DRIVER))


def test_failed_run_leaves_no_window_file(tmp_path, capsys):
    stale = tmp_path / "out" / "obp_pgen_1.json"
    stale.parent.mkdir()
    stale.write_text((CASES / "good.json").read_text())
    assert window.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert not stale.exists()
    assert "sg13g2_dlhrq_1.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("slew", window.DRIVER_SLEWS)
def test_input_pulse_edges_have_the_clock_slope(slew):
    edge = characterise.ramp(slew)
    partial = window.negative_pulse(1.0, edge / 3, slew, 1.2)
    assert partial == [(1.0, 1.2), (1.0 + edge / 3, pytest.approx(0.8)), (1.0 + 2 * edge / 3, 1.2)]
    whole = window.negative_pulse(1.0, 2 * edge, slew, 1.2)
    assert whole == [(1.0, 1.2), (1.0 + edge, 0.0), (1.0 + 2 * edge, 0.0), (1.0 + 3 * edge, 1.2)]
    assert window.negative_pulse(1.0, edge * 0.999999, slew, 1.2)[1][1] == pytest.approx(0.0, abs=1e-5)


@pytest.fixture
def standins(tmp_path):
    latch, driver = tmp_path / "latch.spice", tmp_path / "driver.spice"
    latch.write_text(".subckt sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS\n.ends\n")
    driver.write_text(".subckt sg13g2_inv_4 Y A VDD VSS\n.ends\n")
    return latch, driver


def test_deck_loads_gate_with_eight_latches_and_the_rest_of_the_load(standins):
    latch, driver = standins
    text = window.trial_deck(Case(TYPICAL, 0.0186, 0), 0.1, latch, driver, 0.039)
    assert len(re.findall(r"^Xlatch\d q\d d gate reset_b vdd 0 sg13g2_dlhrq_1$", text, re.MULTILINE)) == 8
    assert re.search(r"^Xdriver gate drive vdd 0 sg13g2_inv_4$", text, re.MULTILINE)
    assert re.search(r"^Cwire gate 0 0.01652p$", text, re.MULTILINE)
    assert "set num_threads=1" in text


def test_deck_refuses_a_latch_with_other_ports(standins, tmp_path):
    latch, driver = standins
    latch.write_text(".subckt sg13g2_dlhrq_1 Q D GATE VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="has ports"):
        window.trial_deck(Case(TYPICAL, 0.0186, 0), 0.1, latch, driver, 0.039)


def waveforms(case, span, width=0.09, ends=None, held=None, delay=0.05):
    """A run as the bench would give it, with a GATE pulse of `width` and every Q at `ends`."""
    vdd, marks = case.corner.vdd, window.timing(case, span)
    time = np.arange(0.0, marks.end + 1e-9, 0.005)
    gate_start = marks.trial + delay
    gate = np.interp(time, [0, gate_start - 0.01, gate_start + 0.01, gate_start + width - 0.01,
                            gate_start + width + 0.01, marks.end], [0, 0, vdd, vdd, 0, 0])
    old, new = 1 - case.data, case.data
    data = np.interp(time, [0, marks.data_set - 0.01, marks.data_set + 0.01, marks.data_back - 0.01,
                            marks.data_back + 0.01, marks.end], [old, old, new, new, old, old]) * vdd
    before = old * vdd if held is None else held
    after = new * vdd if ends is None else ends
    q = np.interp(time, [0, gate_start, gate_start + width, marks.end], [before, before, after, after])
    signals = {"time": time * 1e-9, "v(gate)": gate, "v(d)": data}
    signals.update({f"v(q{index})": q for index in range(1, 9)})
    return Result(Path("synthetic"), "tran", signals)


@pytest.mark.parametrize("data", [0, 1])
def test_outcome_reads_the_write_and_the_gate_width(data):
    case = Case(TYPICAL, 0.0186, data)
    found = window.outcome(case, 0.1, waveforms(case, 0.1))
    assert found.writes and found.width == pytest.approx(0.09)


@pytest.mark.parametrize("data", [0, 1])
def test_outcome_takes_q_within_ten_percent_and_not_just_past(data):
    case = Case(TYPICAL, 0.0186, data)
    inside = abs(data - 0.099) * 1.2
    outside = abs(data - 0.101) * 1.2
    assert window.outcome(case, 0.1, waveforms(case, 0.1, ends=inside)).writes
    assert not window.outcome(case, 0.1, waveforms(case, 0.1, ends=outside)).writes


def test_outcome_without_a_gate_pulse_has_no_width():
    case = Case(TYPICAL, 0.0186, 1)
    result = waveforms(case, 0.1, ends=0.0)
    result.signals["v(gate)"] = np.minimum(result.signals["v(gate)"], 0.59)
    assert window.outcome(case, 0.1, result) == Outcome(False, None)


def test_outcome_refuses_a_gate_pulse_that_never_falls():
    case = Case(TYPICAL, 0.0186, 1)
    result = waveforms(case, 0.1)
    time = result.signals["time"] * 1e9
    result.signals["v(gate)"] = np.where(time > window.timing(case, 0.1).trial + 0.05, 1.2, 0.0)
    with pytest.raises(window.MeasureError, match="no fall crossing"):
        window.outcome(case, 0.1, result)


def test_outcome_refuses_a_latch_that_does_not_hold_the_old_value():
    case = Case(TYPICAL, 0.0186, 0)
    with pytest.raises(window.MeasureError, match="does not hold 1"):
        window.outcome(case, 0.1, waveforms(case, 0.1, held=0.5))


def test_outcome_takes_d_set_back_a_ns_after_gate_falls_and_not_just_less():
    case = Case(TYPICAL, 0.0186, 1)
    marks = window.timing(case, 0.1)
    room = marks.data_back - marks.trial - 0.05
    assert window.outcome(case, 0.1, waveforms(case, 0.1, width=room - 1.001)).writes
    with pytest.raises(window.MeasureError, match="set back 0.999 ns"):
        window.outcome(case, 0.1, waveforms(case, 0.1, width=room - 0.999))


# simulation

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """sg13g2_dlhrq_1 and sg13g2_inv_4 as signoff extracts them, written apart from build/."""
    folder = tmp_path_factory.mktemp("extracted")
    run = subprocess.run(["signoff", "extract", "signoff/obpulse.toml", window.LATCH, window.DRIVER,
                          "--to", str(folder), "--out", str(folder / "log")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return characterise.extracted_netlists(folder, (window.LATCH, window.DRIVER))


def test_write_limit_does_not_follow_the_coarse_step(extracted, tmp_path):
    case = Case(TYPICAL, 0.0186, 1)
    searches = [window.new_search(case, step, chunk=2) for step in (window.COARSE_STEP, 0.03)]
    evaluate = window.simulator(extracted[window.LATCH], extracted[window.DRIVER], 0.039, tmp_path, workers=2)
    window.close(searches, evaluate)
    first, second = (search.result[0] for search in searches)
    assert abs(first - second) <= 0.005


def test_gate_capacitance_reads_the_kit_liberty_of_the_corner():
    assert window.gate_capacitance("typ_1p20V_25C") == pytest.approx(0.00258692)
    assert window.gate_capacitance("slow_1p08V_125C") == pytest.approx(0.00242486)


def test_gate_capacitance_of_a_corner_without_kit_liberty_fails():
    with pytest.raises(window.WindowError, match="sg13g2_stdcell_nocorner.lib: cannot read"):
        window.gate_capacitance("nocorner")
