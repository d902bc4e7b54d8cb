import json
from pathlib import Path

import numpy as np
import pytest

from obpulse import characterise as char
from obpulse import liberty, pulse, spice, window
from obpulse.characterise import Arc, Cell, CharError, Point
from obpulse.measure import MeasureError
from obpulse.spice import Corner, Result, SpiceError
from obpulse.window import WindowError

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
PULSER = Cell("obp_case_pgen", ("CLK",), ("P",), {}, 0.039,
              pulse={"clock": "CLK", "type": "rise_triggered_high_pulse"})
PORTS = ["CLK", "P", "VDD", "VSS"]
LEAKAGE = {"!CLK": 0.0, "CLK": 0.0}
SLEW, LOAD = 0.0186, 0.01
START, WIDTH, EDGE = 0.1, 0.15, 0.04


def bench():
    return char.Bench(PULSER, TYPICAL, "n.spice", PORTS)


def point():
    return Point(Arc("P", "CLK", "positive_unate", ((),), "pulse"), (), SLEW, LOAD)


def trapezoid(t, begin, end, edge, height):
    return height * (np.clip((t - begin) / edge, 0, 1) - np.clip((t - end) / edge, 0, 1))


def fake_run(top=1.0, tail=0.0, bump=0.0, again=0.0, fall=True, supply=1e-4, vdd=1.2):
    """A clock pulse, and P rising START after the clock ramp begins and falling WIDTH later to
    `tail` of VDD; `bump` is a glitch on the falling clock edge and `again` a second pulse while
    the clock is high. The supply draws `supply` amps for 0.1 ns after each clock edge."""
    source, times = char.pulse_source(0, vdd, SLEW, char.settle_time(LOAD))
    t = np.linspace(0, times[-1], 40001)
    clock = trapezoid(t, times[1], times[3], char.ramp(SLEW), vdd)
    begin = times[1] + START
    end = begin + WIDTH if fall else times[3] + 0.5
    output = trapezoid(t, begin, end, EDGE, top * vdd)
    output += tail * vdd * np.clip((t - end) / EDGE, 0, 1)
    output += trapezoid(t, times[3] + 0.3, times[3] + 0.4, EDGE, bump * vdd)
    output += trapezoid(t, times[1] + 1.5, times[1] + 1.6, EDGE, again * vdd)
    current = np.zeros_like(t)
    for moment in (times[1], times[3]):
        current[(t >= moment) & (t < moment + 0.1)] = supply
    signals = {"time": t * 1e-9, "v(clk)": clock, "v(p)": output, "i(vvdd)": -current}
    return Result(None, "tran", signals), times


def test_pulse_edges_and_slews():
    result, times = fake_run()
    figures = pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
    clock = char.ramp(SLEW) / 2
    assert figures["cell_rise"] == pytest.approx(START + EDGE / 2 - clock, abs=1e-4)
    assert figures["cell_fall"] == pytest.approx(START + WIDTH + EDGE / 2 - clock, abs=1e-4)
    assert figures["rise_transition"] == pytest.approx(0.6 * EDGE, abs=1e-4)
    assert figures["fall_transition"] == pytest.approx(0.6 * EDGE, abs=1e-4)


def test_pulse_energy_takes_cv2_once_and_the_leakage_of_each_state():
    result, times = fake_run()
    plain = pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
    drawn = 1.2 * 1e-4 * 0.1e-9 * 1e12
    assert plain["rise_power"] == pytest.approx(drawn - LOAD * 1.2 ** 2, abs=1e-5)
    assert plain[pulse.CLOCK_FALL_POWER] == pytest.approx(drawn, abs=1e-5)

    high = pulse.measure_pulse(bench(), point(), result, times, {"!CLK": 0.0, "CLK": 1e6})
    window = (times[3] - times[1]) * 1e-9
    assert plain["rise_power"] - high["rise_power"] == pytest.approx(1e6 * window, rel=1e-6)
    assert high[pulse.CLOCK_FALL_POWER] == plain[pulse.CLOCK_FALL_POWER]
    low = pulse.measure_pulse(bench(), point(), result, times, {"!CLK": 1e6, "CLK": 0.0})
    assert plain[pulse.CLOCK_FALL_POWER] - low[pulse.CLOCK_FALL_POWER] == pytest.approx(1e6 * window, rel=1e-6)
    assert low["rise_power"] == plain["rise_power"]


@pytest.mark.parametrize("top,message", [
    (0.81, None),
    (0.79, "below the 80 % slew threshold"),
    (0.51, "below the 80 % slew threshold"),
    (0.49, "never crosses 50 %"),
])
def test_pulse_height(top, message):
    result, times = fake_run(top=top)
    if message is None:
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
        return
    with pytest.raises(MeasureError, match=message):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


@pytest.mark.parametrize("tail,message", [(0.019, None), (0.021, "not returned within 2 % of VSS")])
def test_pulse_must_return_to_its_rail(tail, message):
    result, times = fake_run(tail=tail)
    if message is None:
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
        return
    with pytest.raises(MeasureError, match=message):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


@pytest.mark.parametrize("bump,message", [(0.49, None), (0.51, "on the falling CLK edge")])
def test_falling_clock_edge_must_give_no_pulse(bump, message):
    result, times = fake_run(bump=bump)
    if message is None:
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
        return
    with pytest.raises(MeasureError, match=message):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


@pytest.mark.parametrize("again,message", [(0.49, None), (0.51, "pulses again")])
def test_second_pulse_while_the_clock_is_high(again, message):
    result, times = fake_run(again=again)
    if message is None:
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)
        return
    with pytest.raises(MeasureError, match=message):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


def test_pulse_that_never_ends():
    result, times = fake_run(fall=False)
    with pytest.raises(MeasureError, match="does not fall through 50 %"):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


@pytest.mark.parametrize("missing", ["v(p)", "v(clk)", "i(vvdd)"])
def test_missing_signal_fails(missing):
    result, times = fake_run()
    del result.signals[missing]
    with pytest.raises(SpiceError, match="no signal"):
        pulse.measure_pulse(bench(), point(), result, times, LEAKAGE)


# grid and results

class Stub(pulse.PulseCharacteriser):
    def __init__(self, cell=PULSER, levels=(0.0, 0.0)):
        self.cell, self.corner, self.clock, self.output = cell, TYPICAL, "CLK", "P"
        self.bench = bench()
        self.levels = levels

    def batch(self, kind, jobs):
        jobs = list(jobs)
        return [Result(None, "op", {"i(vvdd)": np.array([-1e-10]), "v(p)": np.array([level]),
                                    "i(vpin_clk)": np.array([0.0])}) for level, _ in zip(self.levels, jobs)]

    def capacitance(self):
        return {"CLK": {"rise_capacitance": 0.0047, "fall_capacitance": 0.0047}}

    def phase_tables(self):
        widths = [{"pin": "CLK", "index_1": [0.0186, 0.0966, 0.174, 0.3294], "high": [0.18, 0.25, 0.33, 0.47],
                   "low": [0.14, 0.2, 0.26, 0.38]}]
        return widths, {"run": "phases obp_case_pgen/typ_1p20V_25C netlist 0123456789ab dlhrq 0123456789ab "
                               "ngspice-45"}

    def points(self, points, leakage):
        found = {}
        for item in points:
            found[item] = {"cell_rise": 0.07 + item.load, "cell_fall": 0.2 + 4 * item.load,
                           "rise_transition": 0.02, "fall_transition": 0.02,
                           "rise_power": 0.02 + item.slew, pulse.CLOCK_FALL_POWER: 0.008 + item.slew + item.load}
        return found


@pytest.mark.parametrize("largest,grid", [
    (0.039, ([0.001, 0.039], [0.0234])),
    (0.05, ([0.001, 0.05], [0.0234, 0.039])),
    (0.0234, ([0.001, 0.0234], [])),
    (0.002, ([0.001, 0.002], [])),
])
def test_load_grid_ends_at_max_capacitance(largest, grid):
    cell = Cell("g", ("CLK",), ("P",), {}, largest, pulse=PULSER.pulse)
    assert Stub(cell).load_grid() == grid


def test_load_grid_refuses_a_max_capacitance_at_the_least_load():
    with pytest.raises(CharError, match="is not above"):
        Stub(Cell("g", ("CLK",), ("P",), {}, 0.001, pulse=PULSER.pulse)).load_grid()


def test_run_gives_two_arcs_and_the_clock_energy_at_the_least_load():
    leakage, capacitance, timing, power, bends = Stub().run()
    assert set(leakage) == {"!CLK", "CLK"}
    assert [(arc["timing_type"], arc["timing_sense"]) for arc in timing] == [
        ("combinational_rise", "positive_unate"), ("combinational_fall", "negative_unate")]
    assert set(timing[0]) >= {"cell_rise", "rise_transition"} and "cell_fall" not in timing[0]
    assert set(timing[1]) >= {"cell_fall", "fall_transition"} and "cell_rise" not in timing[1]
    assert timing[0]["index_1"] == [0.0186, 0.0966, 0.174, 0.3294]
    # the stub's cell_fall is straight in load, so 0.0234 pF is not kept
    assert timing[0]["index_2"] == [0.001, 0.039]
    output, clock = power
    assert output["fall_power"] == [[0.0, 0.0]] * 4
    assert output["rise_power"][1] == [pytest.approx(0.02 + 0.0966)] * 2
    assert clock["pin"] == "CLK" and clock["related_pin"] is None and "index_2" not in clock
    assert clock["rise_power"] == [0.0] * 4
    assert clock["fall_power"] == [pytest.approx(0.008 + slew + 0.001) for slew in timing[0]["index_1"]]
    assert bends[0]["candidates"] == [{"index": "load", "value": 0.0234, "miss": 0.0, "kept": False}]


@pytest.mark.parametrize("levels,message", [((0.0, 0.023), None), ((0.0, 0.025), "P rests at 0.025 V in state CLK"),
                                            ((0.025, 0.0), "state !CLK")])
def test_leakage_refuses_an_output_off_its_rail(levels, message):
    if message is None:
        assert set(Stub(levels=levels).leakage()) == {"!CLK", "CLK"}
        return
    with pytest.raises(MeasureError, match=message):
        Stub(levels=levels).leakage()


def test_a_cell_without_pulse_is_refused(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt g CLK P VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="not a pulse cell"):
        pulse.PulseCharacteriser(Cell("g", ("CLK",), ("P",), {"P": "CLK"}), TYPICAL, netlist, tmp_path)


def test_one_deck_on_the_schematic(tmp_path):
    """The deck of one grid point runs on the schematic, whose devices take the pre-layout option."""
    netlist = ROOT / "cells" / "obp_pgen_1" / "obp_pgen_1.spice"
    cell = Cell("obp_pgen_1", ("CLK",), ("P",), {}, 0.039, pulse=PULSER.pulse)
    characteriser = pulse.PulseCharacteriser(cell, TYPICAL, netlist, tmp_path)
    item = Point(Arc("P", "CLK", "positive_unate", ((),), "pulse"), (), 0.0186, 0.039)
    text, times = characteriser.job(item)
    result = spice.run(text, tmp_path / "run")
    figures = characteriser.measure_point(item, result, times, {"!CLK": 0.0, "CLK": 0.0})
    assert 0 < figures["cell_rise"] < figures["cell_fall"] < 1.0
    assert figures["rise_power"] > 0 and figures[pulse.CLOCK_FALL_POWER] > 0


def test_result_file_of_a_pulse_cell_passes_the_liberty_checks(tmp_path, monkeypatch):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt obp_case_pgen CLK P VDD VSS\n.ends\n")
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO obp_case_pgen\n  SIZE 2.88 BY 3.78 ;\nEND obp_case_pgen\n")
    stub, run = Stub(), pulse.PulseCharacteriser.run

    def stubbed(self):
        found = run(stub)
        self.pulse_widths, self.phase_record = stub.pulse_widths, stub.phase_record
        return found

    monkeypatch.setattr(pulse.PulseCharacteriser, "run", stubbed)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    result = char.characterise(PULSER, TYPICAL, netlist, lef, tmp_path / "out")
    assert result["pins"]["P"] == {"direction": "output", "pulse_clock": "rise_triggered_high_pulse",
                                   "min_capacitance": 0.001, "max_capacitance": 0.039}
    assert result["pins"]["CLK"]["max_transition"] == 0.3294
    checked = liberty.check_result(json.loads(json.dumps(result)), "result")
    assert [arc["timing_type"] for arc in checked.arcs] == ["combinational_rise", "combinational_fall"]
    assert checked.power[1]["tables"]["fall_power"] == result["power"][1]["fall_power"]
    assert checked.min_pulse_width == [{"pin": "CLK", **Stub().phase_tables()[0][0]}]
    assert result["min_pulse_width_search"]["run"].startswith("phases obp_case_pgen/typ_1p20V_25C")


# least clock phases

LOWER, UPPER = 0.145, 0.3625
REFERENCE = (0.14, 0.38)


def outcome(**changes):
    figures = {"written": (True, True), "width": 0.24, "peak": 0.94, "rise": REFERENCE[0], "fall": REFERENCE[1],
               "reference": REFERENCE}
    figures.update(changes)
    return pulse.PhaseOutcome(**figures)


def test_a_trial_like_its_reference_works():
    verdict = pulse.judge(outcome(), LOWER, UPPER)
    assert verdict.works and verdict.missed == ()
    assert verdict.levels["rise_ratio"] == pytest.approx(1.0) and verdict.levels["fall_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("written", [(False, True), (True, False), (False, False)])
def test_every_latch_must_be_written_at_both_data_values(written):
    assert pulse.judge(outcome(written=written), LOWER, UPPER).missed == ("written",)


@pytest.mark.parametrize("width,works", [
    (LOWER + 1e-6, True), (LOWER - 1e-6, False), (UPPER - 1e-6, True), (UPPER + 1e-6, False), (None, False),
])
def test_pulse_must_lie_within_the_window(width, works):
    verdict = pulse.judge(outcome(width=width), LOWER, UPPER)
    assert verdict.works == works and verdict.missed == (() if works else ("width",))


def test_a_second_pulse_misses_the_window():
    assert pulse.judge(outcome(twice=True), LOWER, UPPER).missed == ("width",)


@pytest.mark.parametrize("peak,works", [(0.9001, True), (0.8999, False)])
def test_pulse_must_peak_at_ninety_percent(peak, works):
    assert pulse.judge(outcome(peak=peak), LOWER, UPPER).missed == (() if works else ("peak",))


@pytest.mark.parametrize("edge,index", [("rise", 0), ("fall", 1)])
@pytest.mark.parametrize("ratio,works", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_each_edge_must_keep_within_ten_percent_of_its_reference(edge, index, ratio, works):
    verdict = pulse.judge(outcome(**{edge: REFERENCE[index] * ratio}), LOWER, UPPER)
    assert verdict.missed == (() if works else ("delay",))
    assert verdict.levels[f"{edge}_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("rise,fall", [(1.2, 1.0), (1.0, 1.2), (0.8, 1.0), (1.0, 0.8)])
def test_the_worse_edge_binds_in_either_order(rise, fall):
    verdict = pulse.judge(outcome(rise=REFERENCE[0] * rise, fall=REFERENCE[1] * fall), LOWER, UPPER)
    assert verdict.missed == ("delay",)


def test_a_pulse_that_never_falls_misses_window_and_delay():
    assert pulse.judge(outcome(width=None, fall=None), LOWER, UPPER).missed == ("width", "delay")


def test_no_pulse_misses_every_criterion():
    verdict = pulse.judge(outcome(written=(False, False), width=None, peak=0.3, rise=None, fall=None), LOWER, UPPER)
    assert verdict.missed == ("written", "width", "peak", "delay")
    assert [pulse.CRITERIA[name] for name in verdict.missed] == ["a", "b", "c", "d"]


@pytest.mark.parametrize("changes,message", [
    ({"width": float("nan")}, "the pulse width is nan"),
    ({"peak": "0.94"}, "the peak of P is '0.94'"),
    ({"peak": None}, "the peak of P is missing"),
    ({"rise": float("inf")}, "the rise delay is inf"),
    ({"reference": (0.14, None)}, "are not two positive delays"),
    ({"reference": (0.0, 0.38)}, "are not two positive delays"),
    ({"reference": (0.14,)}, "are not two positive delays"),
    ({"written": (True,)}, "is not a pair of booleans"),
    ({"written": (1, 1)}, "is not a pair of booleans"),
])
def test_garbled_outcome_fails(changes, message):
    with pytest.raises(MeasureError, match=message):
        pulse.judge(outcome(**changes), LOWER, UPPER)


# phase search on made-up outcomes

def verdict(works):
    return pulse.Verdict(works, () if works else ("delay",), {})


def made_up(rule):
    def evaluate(pending):
        return [verdict(rule(time)) for _, time in pending]
    return evaluate


def test_search_steps_down_to_its_first_failure_and_closes_above_it():
    search = pulse.PhaseSearch("made up")
    rounds = window.close([search], made_up(lambda time: time >= 0.3337))
    least, greatest = search.result
    assert greatest < 0.3337 <= least and least - greatest <= pulse.CLOSING + 1e-9
    coarse = [round(1.0 - 0.05 * index, 4) for index in range(15)]
    assert set(coarse) <= set(search.points) and min(search.points) == 0.3
    assert search.bracket() == (0.3, 1.0) and len(search.points) <= pulse.TRIALS
    assert rounds == 15 + 3


@pytest.mark.parametrize("least,closes", [(0.302, True), (0.3021, False)])
def test_search_closes_only_within_its_limit(least, closes):
    search = pulse.PhaseSearch("made up", points={0.3: verdict(False), least: verdict(True), 1.0: verdict(True)})
    proposals = search.proposals()
    assert (proposals == [] and search.result == (least, 0.3)) if closes else (proposals and search.result is None)
    assert all(0.3 < time < least for time in proposals)


def test_search_whose_longest_trial_fails():
    with pytest.raises(MeasureError, match="no trial works up to 1000.0 ps"):
        window.close([pulse.PhaseSearch("made up")], made_up(lambda time: False))


def test_search_whose_shortest_trial_works_fails():
    with pytest.raises(MeasureError, match="the shortest trial already works"):
        window.close([pulse.PhaseSearch("made up")], made_up(lambda time: True))


@pytest.mark.parametrize("pocket", [(0.31, 0.315), (0.34, 0.341)])
def test_search_refuses_alternating_outcomes(pocket):
    """Failing under 0.35 ns but for a pocket that the first or the second split of the span hits."""
    search = pulse.PhaseSearch("made up", points={0.3: verdict(False), 0.35: verdict(True), 1.0: verdict(True)})
    with pytest.raises(MeasureError, match="working and failing trials alternate"):
        window.close([search], made_up(lambda time: time >= 0.35 or pocket[0] <= time <= pocket[1]))


def test_search_refuses_a_working_trial_below_a_failing_one():
    search = pulse.PhaseSearch("made up", points={0.2: verdict(True), 0.25: verdict(False), 0.3: verdict(True)})
    with pytest.raises(MeasureError, match=r"working and failing trials alternate \(200.0 ps works, 250.0 ps fails"):
        search.proposals()


def test_a_working_phase_under_the_first_failure_is_not_searched():
    """The cell works at 0.2 ns but fails from 0.22 to 0.29 ns; the search stops stepping down at its first
    failure, 0.25 ns, and the least phase is the one from which every longer phase works."""
    search = pulse.PhaseSearch("made up")
    window.close([search], made_up(lambda time: 0.195 <= time <= 0.215 or time >= 0.2937))
    assert search.result[1] < 0.2937 <= search.result[0] and min(search.points) == 0.25


def test_search_that_does_not_close_fails():
    with pytest.raises(MeasureError, match="does not close in 16 trials"):
        window.close([pulse.PhaseSearch("made up", trials=16)], made_up(lambda time: time >= 0.3337))


def test_search_cannot_split_below_its_resolution():
    search = pulse.PhaseSearch("made up", closing=0.00001, points={0.3: verdict(False), 0.3001: verdict(True)})
    with pytest.raises(MeasureError, match="cannot split"):
        search.proposals()


@pytest.mark.parametrize("extra", [-1, 1])
def test_close_refuses_a_verdict_count_other_than_asked(extra):
    """Refinement asks for three trials; an answer one short or one over stops the search."""
    search = pulse.PhaseSearch("made up", points={0.3: verdict(False), 0.35: verdict(True), 1.0: verdict(True)})
    with pytest.raises(WindowError, match=f"3 trials were asked for and {3 + extra} came back"):
        window.close([search], lambda pending: [verdict(True)] * (len(pending) + extra))


# trial schedule

@pytest.mark.parametrize("slew", [0.0186, 0.3294])
def test_high_trials_follow_long_phases(slew):
    clock, data, blocks, end = pulse.schedule("high", [0.05, 0.6], slew)
    edges = [middle for _, middle in clock]
    for number, block in enumerate(blocks):
        reference, fall, rise, trial_fall = edges[4 * number:4 * number + 4]
        assert (reference, rise) == (block.reference, block.rise)
        assert fall - reference == pytest.approx(pulse.LONG) and rise - fall == pytest.approx(pulse.LONG)
        assert trial_fall - rise == pytest.approx(block.time)
        assert reference < block.move < rise and block.back == pytest.approx(rise + pulse.RETURN)
        assert block.back + pulse.KEEP <= block.read + 1e-9
    assert edges[4] - edges[3] >= pulse.LONG - 1e-9
    assert data == [(1, blocks[0].move), (0, blocks[0].back), (1, blocks[1].move), (0, blocks[1].back)]
    assert end > blocks[-1].read


def test_low_trials_are_the_low_phase_before_the_trial_edge():
    clock, data, blocks, end = pulse.schedule("low", [0.2], 0.174)
    assert [level for level, _ in clock] == [1, 0, 1, 0]
    fall, rise = clock[1][1], clock[2][1]
    assert rise - fall == pytest.approx(0.2) and clock[3][1] - rise == pytest.approx(pulse.LONG)
    assert blocks[0].move < fall and blocks[0].read > blocks[0].back + pulse.KEEP


def test_a_phase_shorter_than_the_ramp_keeps_its_fifty_percent_crossings():
    slew = 0.3294
    clock, _, blocks, _ = pulse.schedule("low", [0.1], slew)
    points = pulse.clock_points(clock, char.ramp(slew))
    t = np.linspace(0, blocks[0].read, 200001)
    level = np.interp(t, *zip(*points))
    from obpulse import measure
    fall = measure.crossing(t, level, 0.5, "fall", clock[1][1] - 0.3)
    rise = measure.crossing(t, level, 0.5, "rise", fall)
    assert rise - fall == pytest.approx(0.1, abs=1e-5)
    assert min(level[(t > fall) & (t < rise)]) == pytest.approx(0.5 - 0.1 / (2 * char.ramp(slew)), abs=1e-4)


@pytest.mark.parametrize("phase,times,message", [
    ("middle", [0.1], "neither high nor low"), ("high", [], "not all positive"), ("low", [0.1, 0.0], "not all positive"),
])
def test_schedule_refuses(phase, times, message):
    with pytest.raises(CharError, match=message):
        pulse.schedule(phase, times, 0.0186)


# one trial block from made-up waveforms

PHASE_VDD = 1.2


def ramp_between(t, middle, length):
    return np.clip((t - middle) / length + 0.5, 0, 1)


def block_waves(phase="high", time=0.6, rise=0.14, fall=0.38, reference=REFERENCE, top=1.0,
                written=(True, True), second=False, old_before=True):
    """Waveforms of one block: CLK from the schedule, P as straight pulses after the reference and the
    trial CLK edges, and latch outputs that move to the new value after the trial pulse."""
    slew = 0.0186
    clock, _, blocks, end = pulse.schedule(phase, [time], slew)
    block = blocks[0]
    t = np.linspace(0, end, 100001)
    clk = np.interp(t, *zip(*pulse.clock_points(clock, char.ramp(slew))))
    edge = 0.02

    def pulse_at(start, stop, height=1.0):
        return height * (ramp_between(t, start, edge) - ramp_between(t, stop, edge))

    p = pulse_at(block.reference + reference[0], block.reference + reference[1])
    if rise is not None:
        p += pulse_at(block.rise + rise, block.rise + (fall if fall is not None else end + 1), top)
    if second:
        p += pulse_at(block.back + 0.1, block.back + 0.2)
    signals = {"time": t * 1e-9, "v(clk)": clk * PHASE_VDD, "v(p)": p * PHASE_VDD}
    moved = block.rise + (fall or 0.5) + 0.05
    for index in range(1, 9):
        old = 0 if index <= 4 else 1
        level = np.full_like(t, float(old if old_before else 1 - old))
        data = 1 - old
        if written[data]:
            level = np.where(t > moved, 1 - old, level)
        signals[f"v(q{index})"] = level * PHASE_VDD
    return Result(None, "tran", signals), block


def test_outcome_of_a_block_reads_both_pulses():
    result, block = block_waves()
    found = pulse.phase_outcome(result, block, PHASE_VDD)
    assert found.reference == pytest.approx(REFERENCE, abs=1e-4)
    assert found.rise == pytest.approx(0.14, abs=1e-4) and found.fall == pytest.approx(0.38, abs=1e-4)
    assert found.width == pytest.approx(0.24, abs=1e-4) and found.peak == pytest.approx(1.0)
    assert found.written == (True, True) and not found.twice
    assert pulse.judge(found, LOWER, UPPER).works


@pytest.mark.parametrize("written", [(False, True), (True, False)])
def test_outcome_reads_each_data_value(written):
    result, block = block_waves(written=written)
    assert pulse.phase_outcome(result, block, PHASE_VDD).written == written


@pytest.mark.parametrize("phase", ["high", "low"])
def test_outcome_without_a_trial_pulse(phase):
    result, block = block_waves(phase=phase, rise=None)
    found = pulse.phase_outcome(result, block, PHASE_VDD)
    assert found.rise is None and found.fall is None and found.width is None and found.peak < 0.01
    assert pulse.judge(found, LOWER, UPPER).missed == ("width", "peak", "delay")


def test_outcome_of_a_pulse_that_never_falls():
    result, block = block_waves(fall=None)
    found = pulse.phase_outcome(result, block, PHASE_VDD)
    assert found.rise == pytest.approx(0.14, abs=1e-4) and found.fall is None and found.width is None


def test_outcome_sees_a_second_pulse():
    result, block = block_waves(second=True)
    assert pulse.phase_outcome(result, block, PHASE_VDD).twice


def test_a_block_whose_reference_does_not_pulse_fails():
    result, block = block_waves(reference=(0.14, 1.6))
    with pytest.raises(MeasureError, match="reference pulse of P does not rise and fall before D moves"):
        pulse.phase_outcome(result, block, PHASE_VDD)


def test_a_reference_too_slow_for_the_bench_fails():
    result, block = block_waves(reference=(0.14, 1.02))
    with pytest.raises(MeasureError, match="too late for D to return"):
        pulse.phase_outcome(result, block, PHASE_VDD)


def test_a_latch_off_its_old_value_before_the_trial_fails():
    result, block = block_waves(old_before=False)
    with pytest.raises(MeasureError, match="Q of latch 1 does not hold 0 before the trial"):
        pulse.phase_outcome(result, block, PHASE_VDD)


@pytest.mark.parametrize("missing", ["v(p)", "v(clk)", "v(q8)"])
def test_outcome_with_a_missing_signal_fails(missing):
    result, block = block_waves()
    del result.signals[missing]
    with pytest.raises(SpiceError, match="no signal"):
        pulse.phase_outcome(result, block, PHASE_VDD)


# inputs of the least phase search

def phase_characteriser(tmp_path, window_file, max_capacitance=0.039, latch=True):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt obp_case_pgen CLK P VDD VSS\n.ends\n")
    extracted = tmp_path / "extracted"
    extracted.mkdir(exist_ok=True)
    if latch:
        (extracted / "sg13g2_dlhrq_1.spice").write_text(".subckt sg13g2_dlhrq_1 D GATE RESET_B Q VDD VSS\n.ends\n")
    cell = Cell("obp_case_pgen", ("CLK",), ("P",), {}, max_capacitance, pulse=PULSER.pulse)
    return pulse.PulseCharacteriser(cell, TYPICAL, netlist, tmp_path / "out", window_path=window_file,
                                    extracted=extracted)


WINDOW_RUN = "window obp_pgen_1 dlhrq 0123456789ab inv4 0123456789ab ngspice-45"


def window_file(tmp_path, run=WINDOW_RUN):
    data = json.loads((ROOT / "tests" / "cases" / "window" / "good.json").read_text())
    data["run"] = run
    path = tmp_path / "window.json"
    path.write_text(json.dumps(data))
    return path


def test_phase_load_takes_both_window_ends_and_the_wiring_beside_the_latches(tmp_path):
    good = window_file(tmp_path)
    latch, ends, wire, run = phase_characteriser(tmp_path, good).phase_load()
    corner = json.loads(good.read_text())["corners"]["typ_1p20V_25C"]
    assert ends == pytest.approx((corner["lower_ps"] / 1e3, corner["upper_ps"] / 1e3))
    assert wire == pytest.approx(0.039 - 8 * 0.00258692, abs=1e-8)
    assert run == WINDOW_RUN and latch.name == "sg13g2_dlhrq_1.spice"


@pytest.mark.parametrize("name,changes,message", [
    ("absent.json", {}, "window file .*absent.json is missing"),
    ("garbled.json", {}, "garbled.json"),
    ("good.json", {"latch": False}, "sg13g2_dlhrq_1.spice is missing"),
    ("good.json", {"max_capacitance": 0.02}, "leaves no wiring beside 8 sg13g2_dlhrq_1 GATE pins"),
])
def test_phase_load_refuses_missing_or_garbled_inputs(tmp_path, name, changes, message):
    path = window_file(tmp_path) if name == "good.json" else ROOT / "tests" / "cases" / "window" / name
    characteriser = phase_characteriser(tmp_path, path, **changes)
    with pytest.raises(CharError, match=message):
        characteriser.phase_load()


@pytest.mark.parametrize("run", ["window obp_pgen_1\nsecond line", "test case", None])
def test_phase_load_refuses_a_window_file_without_its_run(tmp_path, run):
    with pytest.raises(CharError, match="is not one line naming a window run"):
        phase_characteriser(tmp_path, window_file(tmp_path, run)).phase_load()
