import numpy as np
import pytest

from obpulse import safeguards
from obpulse.measure import MeasureError

VDD = 1.2
TIME = np.linspace(0.0, 10.0, 1001)


def step(level_before, level_after, at=2.0, width=0.05):
    return np.interp(TIME, [0, at, at + width, 10], [level_before, level_before, level_after, level_after])


def bump(base, height, at=5.0, width=0.2):
    return base + height * np.clip(1 - np.abs(TIME - at) / width, 0, None)


# over- and undershoot

@pytest.mark.parametrize("height, inside", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_overshoot_limit(height, inside):
    base = VDD if height > 0 else 0.0
    node, value = safeguards.overshoot(TIME, {"po": bump(base, height)}, 0.0, VDD, 0.0, 10.0)
    assert node == "po"
    assert value == pytest.approx(abs(height), abs=1e-6)
    assert (safeguards.judge(_figures(overshoot=value)) == []) == inside


def test_overshoot_inside_is_negative():
    _, value = safeguards.overshoot(TIME, {"y": np.full_like(TIME, 0.6)}, 0.0, VDD, 0.0, 10.0)
    assert value == pytest.approx(-0.6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_overshoot_picks_the_worst_node(order):
    heights = {"a": 0.05, "b": 0.08}
    nodes = {name: bump(VDD, heights[name]) for name in order}
    assert safeguards.overshoot(TIME, nodes, 0.0, VDD, 0.0, 10.0)[0] == "b"


def test_overshoot_window_leaves_out_other_times():
    node = bump(VDD, 0.3, at=8.0)
    _, value = safeguards.overshoot(TIME, {"po": node}, 0.0, VDD, 0.0, 6.0)
    assert value == pytest.approx(0.0, abs=1e-9)


def test_overshoot_against_rail_waveforms():
    rail = step(VDD, VDD - 0.1, at=5.0)
    node = rail + 0.02
    _, value = safeguards.overshoot(TIME, {"po": node}, 0.0, rail, 0.0, 10.0)
    assert value == pytest.approx(0.02, abs=1e-9)


# steady state

@pytest.mark.parametrize("share, inside", [(0.049, True), (0.051, False)])
def test_settling_limit(share, inside):
    # the node reaches its rail only after 4 ns; at edge + t_max = 3 ns it is `share` of VDD away
    node = np.interp(TIME, [0, 1, 3, 4, 10], [0, 0, VDD * (1 - share), VDD, VDD])
    name, value = safeguards.settling(TIME, {"X": node}, VDD, 1.0, 2.0, 6.0)
    assert name == "X"
    assert value == pytest.approx(share, abs=1e-6)
    assert (safeguards.judge(_figures(settle=value)) == []) == inside


def test_settling_counts_a_node_stuck_between_rails():
    node = np.interp(TIME, [0, 1, 2, 10], [0, 0, 0.5, 0.5])
    _, value = safeguards.settling(TIME, {"po": node}, VDD, 1.0, 2.0, 6.0)
    assert value == pytest.approx(0.5 / VDD, rel=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_settling_picks_the_slowest_node(order):
    late = {"a": 0.02, "b": 0.04}
    nodes = {name: np.interp(TIME, [0, 1, 3, 4, 10], [0, 0, VDD * (1 - late[name]), VDD, VDD]) for name in order}
    assert safeguards.settling(TIME, nodes, VDD, 1.0, 2.0, 6.0)[0] == "b"


def test_settling_check_after_the_window_is_refused():
    with pytest.raises(MeasureError, match="must lie after the edge"):
        safeguards.settling(TIME, {"X": np.zeros_like(TIME)}, VDD, 5.0, 2.0, 6.0)


# disturbance

@pytest.mark.parametrize("share, inside", [(0.099, True), (0.101, False)])
def test_disturbance_limit(share, inside):
    node = bump(0.0, share * VDD)
    name, value = safeguards.disturbance(TIME, {"no": node}, VDD, 3.0, 8.0)
    assert name == "no"
    assert value == pytest.approx(share, abs=1e-6)
    assert (safeguards.judge(_figures(disturbance=value)) == []) == inside


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_disturbance_picks_the_node_that_moves_most(order):
    moves = {"a": -0.05, "b": 0.07}
    nodes = {name: bump(0.6, moves[name]) for name in order}
    assert safeguards.disturbance(TIME, nodes, VDD, 3.0, 8.0)[0] == "b"


def test_disturbance_against_own_rail():
    low_rail = bump(0.0, 0.1)
    high_rail = bump(VDD, -0.1)
    nodes = {"low": low_rail + 0.003, "high": high_rail - 0.002}
    _, value = safeguards.disturbance(TIME, nodes, VDD, 3.0, 8.0, low=low_rail, high=high_rail)
    assert value == pytest.approx(0.0, abs=1e-9)
    _, plain = safeguards.disturbance(TIME, nodes, VDD, 3.0, 8.0)
    assert plain == pytest.approx(0.1 / VDD, rel=1e-6)


def test_disturbance_needs_both_rails():
    with pytest.raises(MeasureError, match="both rails"):
        safeguards.disturbance(TIME, {"a": np.zeros_like(TIME)}, VDD, 3.0, 8.0, low=0.0)


def test_toggles_counts_crossings():
    glitch = bump(0.0, 0.8)
    assert safeguards.toggles(TIME, glitch, VDD, 3.0, 8.0) == 2
    assert safeguards.toggles(TIME, bump(0.0, 0.5), VDD, 3.0, 8.0) == 0
    assert safeguards.judge(_figures(toggles=2))[0][0] == "toggles"


# garbled input

@pytest.mark.parametrize("nodes, message", [
    ({}, "no nodes"),
    ({"a": np.zeros(5)}, "equal"),
    ({"a": np.full_like(TIME, np.nan)}, "finite"),
])
def test_garbled_nodes_fail(nodes, message):
    with pytest.raises(MeasureError, match=message):
        safeguards.overshoot(TIME, nodes, 0.0, VDD, 0.0, 10.0)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="not inside the run"):
        safeguards.disturbance(TIME, {"a": np.zeros_like(TIME)}, VDD, 8.0, 12.0)


def test_judge_needs_every_figure():
    with pytest.raises(KeyError):
        safeguards.judge({"overshoot": 0.0})


def _figures(overshoot=0.0, settle=0.0, disturbance=0.0, toggles=0):
    return {"overshoot": overshoot, "overshoot_node": "po", "settle": settle, "settle_node": "X",
            "disturbance": disturbance, "disturbance_node": "no", "toggles": toggles}


def test_settling_judges_an_output_against_its_expected_rail():
    stuck = np.zeros_like(TIME)
    _, nearest = safeguards.settling(TIME, {"X": stuck}, VDD, 1.0, 2.0, 6.0)
    assert nearest == pytest.approx(0.0)
    _, value = safeguards.settling(TIME, {"X": stuck}, VDD, 1.0, 2.0, 6.0, expected={"X": True})
    assert value == pytest.approx(1.0)
