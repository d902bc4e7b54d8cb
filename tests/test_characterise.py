import numpy as np
import pytest

from obpulse import characterise as char
from obpulse.characterise import Arc, Cell, CharError, Point
from obpulse.measure import MeasureError
from obpulse.spice import Corner, Result

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
BUFFER = Cell("obp_case_1", ("A",), ("X",), {"X": "A"})


def test_evaluate_follows_liberty_precedence():
    values = {"A": 1, "B": 0, "C": 1}
    assert char.evaluate("A", values) == 1
    assert char.evaluate("!A", values) == 0
    assert char.evaluate("A|B&C", values) == 1
    assert char.evaluate("(A|B)&!C", values) == 0
    assert char.evaluate("A^C", values) == 0
    assert char.evaluate("A*C+B", values) == 1


@pytest.mark.parametrize("expression", ["A&", "(A", "A B", "A&D", "A$B"])
def test_evaluate_refuses_garbled_functions(expression):
    with pytest.raises(CharError):
        char.evaluate(expression, {"A": 1, "B": 0})


def test_arcs_of_buffer_inverter_and_nand():
    assert char.arcs(BUFFER) == [Arc("X", "A", "positive_unate", ((),))]
    inverter = Cell("i", ("A",), ("Y",), {"Y": "!A"})
    assert char.arcs(inverter)[0].sense == "negative_unate"
    nand = Cell("n", ("A", "B"), ("Y",), {"Y": "!(A&B)"})
    found = {arc.related_pin: arc for arc in char.arcs(nand)}
    assert found["A"].side == ((("B", 1),),) and found["B"].side == ((("A", 1),),)
    assert found["A"].sense == "negative_unate"


def test_arcs_refuse_a_non_unate_arc():
    with pytest.raises(CharError, match="not unate"):
        char.arcs(Cell("x", ("A", "B"), ("X",), {"X": "A^B"}))


def test_load_cell_reads_and_refuses(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[c]\ninputs = ["A"]\noutputs = ["X"]\nfunction = "X = A"\n'
                    '[d]\ninputs = ["A"]\noutputs = ["X", "Y"]\nfunction = "X = A"\n'
                    '[e]\ninputs = ["A"]\noutputs = ["X"]\n')
    assert char.load_cell(path, "c") == Cell("c", ("A",), ("X",), {"X": "A"})
    with pytest.raises(CharError, match="no entry"):
        char.load_cell(path, "nokit_cell")
    with pytest.raises(CharError, match="outputs are"):
        char.load_cell(path, "d")
    with pytest.raises(CharError, match="needs inputs"):
        char.load_cell(path, "e")
    with pytest.raises(CharError):
        char.load_cell(tmp_path / "missing.toml", "c")


PULSE_ENTRY = '[g]\ninputs = ["CLK"]\noutputs = ["P"]\nmax_capacitance = 0.039\n'


@pytest.mark.parametrize("pulse,message", [
    ('{ clock = "CLK", type = "rise_triggered_high_pulse" }', None),
    ('{ type = "rise_triggered_high_pulse" }', "needs clock and type and nothing else"),
    ('{ clock = "CLK", type = "fall_triggered_low_pulse" }', "type 'fall_triggered_low_pulse' is not one of"),
    ('{ clock = "CLK", type = "rise_triggered_high_pulse", width = 0.2 }', "nothing else, found"),
    ('{ clock = "D", type = "rise_triggered_high_pulse" }', "clock 'D' is not an input"),
    ('"CLK"', "needs clock and type and nothing else, found str"),
])
def test_load_cell_reads_and_refuses_a_pulse_entry(tmp_path, pulse, message):
    path = tmp_path / "cells.toml"
    path.write_text(PULSE_ENTRY + f"pulse = {pulse}\n")
    if message is None:
        assert char.load_cell(path, "g") == Cell("g", ("CLK",), ("P",), {}, 0.039,
                                                 pulse={"clock": "CLK", "type": "rise_triggered_high_pulse"})
        return
    with pytest.raises(CharError, match=message):
        char.load_cell(path, "g")


@pytest.mark.parametrize("extra,message", [
    ('function = "P = CLK"\n', "takes the place of function"),
    ('ff = { clocked_on = "CLK", next_state = "CLK" }\n', "takes the place of ff"),
    ('max_capacitance = "big"\n', "is not a number"),
])
def test_load_cell_refuses_a_pulse_entry_with_more(tmp_path, extra, message):
    path = tmp_path / "cells.toml"
    text = PULSE_ENTRY.replace("max_capacitance = 0.039\n", "") if "max_capacitance" in extra else PULSE_ENTRY
    path.write_text(text + extra + 'pulse = { clock = "CLK", type = "rise_triggered_high_pulse" }\n')
    with pytest.raises(CharError, match=message):
        char.load_cell(path, "g")


def test_load_cell_refuses_a_pulse_cell_with_a_second_input(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[g]\ninputs = ["CLK", "EN"]\noutputs = ["P"]\n'
                    'pulse = { clock = "CLK", type = "rise_triggered_high_pulse" }\n')
    with pytest.raises(CharError, match="only input and one output"):
        char.load_cell(path, "g")


def test_the_library_cell_table_reads():
    cell = char.load_cell("cells/cells.toml", "obp_pgen_1")
    assert cell.pulse == {"clock": "CLK", "type": "rise_triggered_high_pulse"}
    assert cell.max_capacitance >= 0.039 and cell.functions == {}


def test_ramp_spans_the_slew_thresholds():
    source, times = char.pulse_source(0, 1.2, 0.0966, 4)
    assert times[2] - times[1] == pytest.approx(0.0966 / 0.6)
    assert times == sorted(times)
    assert source.startswith("PWL(0n 0 0.5n 0")


def flat(value):
    return {name: value for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def test_bends_just_past_and_inside_the_limit():
    low, high = (0.1, flat(1.0)), (0.3, flat(2.0))
    assert char.bends(flat(1.5), (low, high), 0.2) == 0
    assert char.bends(flat(1.5 * 1.019), (low, high), 0.2) == 0
    assert char.bends(flat(1.5 * 1.021), (low, high), 0.2) == pytest.approx(1.5 * 0.021)
    small = (0.1, flat(0.010)), (0.3, flat(0.020))
    assert char.bends(flat(0.0159), small, 0.2) == 0
    assert char.bends(flat(0.0161), small, 0.2) == pytest.approx(0.0011)


def fake_run(vdd=1.2, load=0.01, delay=0.3, supply=1e-4, top=1.0):
    """Synthetic waveforms for one delay run: an input pulse, the output after `delay`,
    and a supply current of `supply` amps for 0.1 ns after each output edge."""
    source, times = char.pulse_source(0, vdd, 0.0186, char.settle_time(load))
    t = np.linspace(0, times[-1], 20001)
    edge = char.ramp(0.0186)

    def pulse(shift, length):
        return np.clip((t - times[1] - shift) / length, 0, 1) - np.clip((t - times[3] - shift) / length, 0, 1)

    vin = vdd * pulse(0, edge)
    vout = top * vdd * pulse(delay, 0.05)
    current = np.zeros_like(t)
    for start in (times[1] + delay, times[3] + delay):
        current[(t >= start) & (t < start + 0.1)] = supply
    signals = {"time": t * 1e-9, "v(a)": vin, "v(x)": vout, "i(vvdd)": -current}
    return Result(None, "tran", signals), times


def test_measure_delay_counts_energy_and_subtracts_cv2_on_the_rising_edge_only():
    bench = char.Bench(BUFFER, TYPICAL, "n.spice", ["A", "X", "VDD", "VSS"])
    point = Point(char.arcs(BUFFER)[0], (), 0.0186, 0.01)
    result, times = fake_run()
    figures = char.measure_delay(bench, point, result, times, {"!A": 0.0, "A": 0.0})
    expected = 0.3 + 0.05 / 2 - char.ramp(0.0186) / 2
    assert figures["cell_rise"] == pytest.approx(expected, abs=1e-4)
    assert figures["cell_fall"] == pytest.approx(expected, abs=1e-4)
    assert figures["rise_transition"] == pytest.approx(0.03, abs=1e-3)
    drawn = 1.2 * 1e-4 * 0.1e-9 * 1e12
    assert figures["fall_power"] == pytest.approx(drawn, rel=1e-2)
    assert figures["rise_power"] == pytest.approx(drawn - 0.01 * 1.2 ** 2, rel=1e-2)


def test_measure_delay_subtracts_leakage_of_the_state_after_the_edge():
    bench = char.Bench(BUFFER, TYPICAL, "n.spice", ["A", "X", "VDD", "VSS"])
    point = Point(char.arcs(BUFFER)[0], (), 0.0186, 0.01)
    result, times = fake_run()
    plain = char.measure_delay(bench, point, result, times, {"!A": 0.0, "A": 0.0})
    leaky = char.measure_delay(bench, point, result, times, {"!A": 0.0, "A": 1e6})
    window = (times[3] - times[1]) * 1e-9
    assert plain["rise_power"] - leaky["rise_power"] == pytest.approx(1e6 * 1e-12 * window * 1e12)
    assert plain["fall_power"] == leaky["fall_power"]


def test_measure_delay_fails_when_the_output_never_settles():
    bench = char.Bench(BUFFER, TYPICAL, "n.spice", ["A", "X", "VDD", "VSS"])
    point = Point(char.arcs(BUFFER)[0], (), 0.0186, 0.01)
    result, times = fake_run(top=0.985)
    char.measure_delay(bench, point, result, times, {"!A": 0.0, "A": 0.0})
    result, times = fake_run(top=0.975)
    with pytest.raises(MeasureError, match="not settled"):
        char.measure_delay(bench, point, result, times, {"!A": 0.0, "A": 0.0})


def test_leakage_and_capacitance_refuse_wrong_signs():
    bench = char.Bench(BUFFER, TYPICAL, "n.spice", ["A", "X", "VDD", "VSS"])
    result = Result(None, "op", {"i(vvdd)": np.array([1e-9]), "i(vpin_a)": np.array([0.0])})
    with pytest.raises(MeasureError, match="not a positive power"):
        char.measure_leakage(bench, {"A": 0}, result)
    t = np.linspace(0, 10, 101)
    result = Result(None, "tran", {"time": t * 1e-9, "i(vpin_a)": np.full_like(t, 1e-6)})
    with pytest.raises(MeasureError, match="wrong sign"):
        char.measure_capacitance(bench, "A", result, [0, 0.5, 0.6, 5, 5.1, 10])


class Stub(char.Characteriser):
    def __init__(self, delays):
        self.delays = delays

    def points(self, points, leakage):
        return {point: {"cell_rise": self.delays[point.side], "cell_fall": 0.0} for point in points}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    sides = [(("B", 0),), (("B", 1),)]
    sides = tuple(sides[index] for index in order)
    arc = Arc("X", "A", "positive_unate", sides)
    stub = Stub({(("B", 0),): 0.2, (("B", 1),): 0.3})
    assert stub.slowest_side(arc, {}) == (("B", 1),)


def test_missing_netlist_fails_clearly(tmp_path):
    with pytest.raises(CharError, match="is missing"):
        char.characterise(BUFFER, TYPICAL, tmp_path / "none.spice", tmp_path / "none.lef", tmp_path / "out")


def test_netlist_without_a_port_fails(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt obp_case_1 A VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="no port X"):
        char.Characteriser(BUFFER, TYPICAL, netlist, tmp_path / "out")
    with pytest.raises(CharError, match="no .subckt"):
        char.subckt_ports(netlist, "nokit_cell")


def test_lef_area_reads_size_and_refuses_a_missing_macro(tmp_path):
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO obp_case_1\n  CLASS CORE ;\n  SIZE 6.24 BY 3.78 ;\nEND obp_case_1\n")
    assert char.lef_area(lef, "obp_case_1") == pytest.approx(23.5872)
    with pytest.raises(CharError, match="no SIZE"):
        char.lef_area(lef, "obp_case_2")


def test_a_cell_that_never_switches_fails_the_run(tmp_path, capsys):
    netlist = tmp_path / "stuck.spice"
    netlist.write_text(".subckt obp_case_1 A X VDD VSS\nR1 X VSS 1k\nC1 A VSS 1f\nR3 VDD VSS 1meg\n.ends\n")
    cells = tmp_path / "cells.toml"
    cells.write_text('[obp_case_1]\ninputs = ["A"]\noutputs = ["X"]\nfunction = "X = A"\n')
    lef = tmp_path / "a.lef"
    lef.write_text("MACRO obp_case_1\n  SIZE 1 BY 3.78 ;\nEND obp_case_1\n")
    status = char.main(["obp_case_1", "--corner", "typ_1p20V_25C", "--netlist", str(netlist), "--lef", str(lef),
                        "--cells", str(cells), "--out", str(tmp_path / "char")])
    assert status == 1
    assert "no rise crossing" in capsys.readouterr().err
    assert not (tmp_path / "char" / "obp_case_1" / "typ_1p20V_25C.json").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    assert char.main(["obp_dly_1", "--corner", "nokit_corner", "--out", str(tmp_path)]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_connect_orders_nets_as_the_ports_without_case(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kit_cell Q D GATE VDD VSS\n.ends\n")
    nets = {"vss": "0", "gate": "p", "d": "d1", "q": "q1", "VDD": "vdd"}
    assert char.connect(netlist, "kit_cell", nets) == "q1 d1 p vdd 0"
    with pytest.raises(CharError, match="has ports Q D GATE VDD VSS"):
        char.connect(netlist, "kit_cell", {**nets, "reset_b": "r"})
