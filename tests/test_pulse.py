import json
from pathlib import Path

import numpy as np
import pytest

from obpulse import characterise as char
from obpulse import liberty, pulse, spice
from obpulse.characterise import Arc, Cell, CharError, Point
from obpulse.measure import MeasureError
from obpulse.spice import Corner, Result, SpiceError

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
    monkeypatch.setattr(pulse.PulseCharacteriser, "run", lambda self: run(stub))
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    result = char.characterise(PULSER, TYPICAL, netlist, lef, tmp_path / "out")
    assert result["pins"]["P"] == {"direction": "output", "pulse_clock": "rise_triggered_high_pulse",
                                   "min_capacitance": 0.001, "max_capacitance": 0.039}
    assert result["pins"]["CLK"]["max_transition"] == 0.3294
    checked = liberty.check_result(json.loads(json.dumps(result)), "result")
    assert [arc["timing_type"] for arc in checked.arcs] == ["combinational_rise", "combinational_fall"]
    assert checked.power[1]["tables"]["fall_power"] == result["power"][1]["fall_power"]
