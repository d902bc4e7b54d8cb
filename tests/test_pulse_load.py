import pytest

from obpulse import bench, pulse_load
from obpulse.pulse_load import LoadError

LIMITS = {"width_lower": (1, None), "width_upper": (None, 1), "load_peak": (0.9, None), "written": (1, 1)}


def figures(**change):
    found = {"width_lower": (1.2, ""), "width_upper": (0.8, ""), "load_peak": (0.95, ""), "written": (1, "")}
    found.update({name: (value, "") for name, value in change.items()})
    return found


@pytest.mark.parametrize("change, broken", [
    ({"load_peak": 0.899}, "load_peak"), ({"width_lower": 0.999}, "width_lower"),
    ({"width_upper": 1.001}, "width_upper"), ({"written": 0}, "written"),
])
def test_a_row_just_past_its_limit_is_a_miss(change, broken):
    assert [name.split()[0] for name in pulse_load.misses(figures(**change), LIMITS)] == [broken]


@pytest.mark.parametrize("change", [{"load_peak": 0.901}, {"width_lower": 1.001}, {"width_upper": 0.999}])
def test_a_row_just_inside_its_limit_passes(change):
    assert pulse_load.misses(figures(**change), LIMITS) == []


def test_a_missing_figure_fails():
    found = figures()
    del found["load_peak"]
    with pytest.raises(LoadError, match="no figure load_peak"):
        pulse_load.misses(found, LIMITS)


def test_rows_come_from_the_configuration():
    found = pulse_load.rows()
    assert found["load_peak"] == (0.9, None)
    assert found["width_upper"] == (None, 1)
    assert not any(name.startswith("idle_") for name in found)
    assert set(found) <= set(bench.EDGE_FIGURES)


def test_configuration_without_the_load_rows_fails(tmp_path):
    config = tmp_path / "obpulse.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "pgen.width_lower"\nmin = 1\n')
    with pytest.raises(LoadError, match="no binding pgen row for load_peak, width_upper, written"):
        pulse_load.rows(config)


@pytest.mark.parametrize("limit", [23, 38, 39, 40, 61, 77, 78, 79, 99])
def test_search_finds_the_last_passing_load(limit):
    largest, failing, tried = pulse_load.search(lambda load: load <= limit, floor=23)
    assert (largest, failing) == ((limit, limit + 1) if limit < 100 else (100, None))
    assert len(tried) <= 10


def test_search_stops_at_the_ceiling():
    assert pulse_load.search(lambda load: True, floor=23)[:2] == (100, None)


def test_search_with_nothing_passing_fails():
    with pytest.raises(LoadError, match="no load from 23 fF up passes"):
        pulse_load.search(lambda load: False, floor=23)


def test_deck_takes_the_load():
    text = pulse_load.deck_at(45)
    assert ".param load=45f" in text and ".param load=48f" not in text
    assert pulse_load.deck_at(39).count(".param load=39f") == 1


def test_deck_without_a_load_line_fails(tmp_path):
    deck = tmp_path / "pgen.sp"
    deck.write_text(bench.PGEN_DECK.read_text().replace(".param load=48f", ".param wire=25f"))
    with pytest.raises(LoadError, match="no single '.param load=' line"):
        pulse_load.deck_at(45, deck)


def test_load_under_the_gate_pins_is_refused():
    with pytest.raises(LoadError, match="less than the 8 GATE pins"):
        pulse_load.deck_at(22)


def test_committed_deck_and_cell_table_agree():
    import tomllib
    from pathlib import Path
    cells = tomllib.loads(Path("cells/cells.toml").read_text())
    load = round(cells["obp_pgen_1"]["max_capacitance"] * 1e3, 3)
    assert pulse_load.deck_at(load) == bench.PGEN_DECK.read_text()


@pytest.mark.parametrize("stated, target, words", [
    (48, 39, "48 fF, is within the largest passing load and meets the target of 39 fF."),
    (53, 39, "53 fF, is over the largest passing load and meets the target of 39 fF."),
    (38, 39, "38 fF, is within the largest passing load and misses the target of 39 fF."),
])
def test_report_sets_the_stated_load_against_the_search(stated, target, words):
    tried = {39: {"typ": [], "slow": []}, 52: {"typ": [], "slow": []}, 53: {"typ": [], "slow": ["settle_share 0.05"]}}
    text = pulse_load.report(52, 53, tried, "pulse_load obp_pgen_1 test", target, stated)
    assert "The largest load that passes is 52 fF, and 53 fF fails." in text
    assert "| 53 fF | slow: settle_share 0.05 |" in text
    assert text.rstrip().endswith(words)
