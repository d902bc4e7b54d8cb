import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import LibertyParser

from obpulse import verilog

CASES = Path(__file__).parent / "cases" / "verilog"
CASE_LIB = CASES / "obp_case.lib"
PULSE_LIB = Path(__file__).parent / "cases" / "char" / "obp_case_pulse_typ.lib"
PULSE_CASE = Path(__file__).parent / "cases" / "char" / "obp_case_pulse_typ.json"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
           / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_CELLS = ["sg13g2_dlygate4sd3_1", "sg13g2_inv_1", "sg13g2_dfrbpq_1"]
STATED_SLEW = 0.0186
STATED_LOAD = 0.0234
PICOSECOND = 0.001


def module(text, name):
    match = re.search(rf"^module {name} \(.*?^endmodule$", text, re.M | re.S)
    assert match, f"no module {name}"
    return match.group(0)


def specify(text, name):
    body = re.search(r"specify\n(.*?)\n  endspecify", module(text, name), re.S)
    return [line.strip() for line in body.group(1).splitlines()] if body else []


def simulate(tmp_path, sources, bench, defines):
    binary = tmp_path / (bench.stem + ".vvp")
    command = ["iverilog", "-gspecify", "-o", str(binary)]
    command += [f"-D{key}={value}" for key, value in defines.items()]
    command += [str(path) for path in sources] + [str(bench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    events = []
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) ([01xz]) (\d+\.\d+)", line)
        if match:
            events.append((match.group(1), match.group(2), float(match.group(3))))
    assert events, run.stdout
    return events


def kit_table(cell, pin, related, table):
    """The kit's own entry at slew 0.0186 ns and load 0.0234 pF, read apart from obpulse."""
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name == cell)
    library = parser.parse_liberty(KIT_LIB.read_text())
    group = library.get_group("cell", cell).get_group("pin", pin)
    timing = [item for item in group.get_groups("timing")
              if str(item["related_pin"]).strip('"') == related]
    assert len(timing) == 1
    values = timing[0].get_group(table)
    slews = [float(item) for item in values["index_1"][0].value.split(",")]
    loads = [float(item) for item in values["index_2"][0].value.split(",")]
    row = values["values"][slews.index(STATED_SLEW)].value.split(",")
    return float(row[loads.index(STATED_LOAD)])


@pytest.fixture(scope="module")
def kit_library():
    return verilog.read_library(KIT_LIB)


@pytest.fixture(scope="module")
def kit_file(kit_library, tmp_path_factory):
    path = tmp_path_factory.mktemp("kit") / "kit.v"
    path.write_text(verilog.models_text(kit_library, KIT_CELLS))
    return path


@pytest.fixture(scope="module")
def case_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("case") / "case.v"
    verilog.write_verilog(CASE_LIB, path)
    return path


# kit cells

def test_delay_gate_carries_the_kit_entries(kit_file):
    rise = kit_table("sg13g2_dlygate4sd3_1", "X", "A", "cell_rise")
    fall = kit_table("sg13g2_dlygate4sd3_1", "X", "A", "cell_fall")
    lines = specify(kit_file.read_text(), "sg13g2_dlygate4sd3_1")
    assert lines == [f"(A => X) = ({rise!r}, {fall!r});"]


def test_inverter_path_is_negative_unate(kit_file):
    rise = kit_table("sg13g2_inv_1", "Y", "A", "cell_rise")
    fall = kit_table("sg13g2_inv_1", "Y", "A", "cell_fall")
    assert specify(kit_file.read_text(), "sg13g2_inv_1") == [f"(A -=> Y) = ({rise!r}, {fall!r});"]


def test_header_states_the_grid_point_once(kit_file):
    text = kit_file.read_text()
    assert text.count("input slew 0.0186 ns") == 1
    assert "load index nearest 0.0234 pF (here 0.0234 pF)" in text
    assert text.splitlines()[0].startswith("// written by obpulse.verilog")


def test_ports_are_inputs_then_outputs_without_supplies(kit_file):
    text = kit_file.read_text()
    assert "module sg13g2_dfrbpq_1 (CLK, D, RESET_B, Q);" in text
    assert "VDD" not in text and "VSS" not in text


@pytest.mark.parametrize("source, buffer, inverter", [
    ("kit", "sg13g2_dlygate4sd3_1", "sg13g2_inv_1"),
    ("case", "obp_case_buf", "obp_case_inv"),
])
def test_buffer_follows_and_inverter_inverts(source, buffer, inverter, kit_file, case_file, tmp_path):
    path = kit_file if source == "kit" else case_file
    text = path.read_text()
    delays = {}
    for name, output in ((buffer, "X"), (inverter, "Y")):
        rise, fall = re.search(r"= \(([-\d.e]+), ([-\d.e]+)\);", specify(text, name)[0]).groups()
        delays[output] = {"1": float(rise), "0": float(fall)}
    events = simulate(tmp_path, [path], CASES / "tb_comb.v", {"BUFFER": buffer, "INVERTER": inverter})

    changes = [(value, time) for signal, value, time in events if signal == "A"]
    for output, invert in (("X", False), ("Y", True)):
        seen = [(value, time) for signal, value, time in events if signal == output]
        wanted = [{"0": "1", "1": "0"}.get(value, value) if invert else value for value, _ in changes]
        assert [value for value, _ in seen] == wanted
        for (value, time), (_, start) in zip(seen, changes):
            if value != "x":
                assert time - start == pytest.approx(delays[output][value], abs=PICOSECOND), \
                    (output, value, start)


def test_other_kit_cells_compile(kit_library, tmp_path):
    cells = ["sg13g2_a21o_1", "sg13g2_mux4_1", "sg13g2_xor2_1", "sg13g2_nand2b_1",
             "sg13g2_dfrbp_1", "sg13g2_sdfrbpq_1", "sg13g2_tiehi", "sg13g2_fill_1"]
    path = tmp_path / "kit.v"
    path.write_text(verilog.models_text(kit_library, cells))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "kit.vvp"), str(path)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    text = path.read_text()
    assert ("assign X = (A0 & (~S0 & ~S1)) | (A1 & (S0 & ~S1)) | (A2 & (~S0 & S1))"
            " | (A3 & (S0 & S1));") in text
    assert "assign next_state = (SCE & SCD) | (~SCE & D);" in text
    assert "assign L_HI = 1'b1;" in text


@pytest.mark.parametrize("cell, message", [
    ("sg13g2_dlhq_1", "latch groups are not modelled"),
    ("sg13g2_ebufn_2", "three-state outputs are not modelled"),
    ("nokit_cell", "has no cell nokit_cell"),
])
def test_unmodelled_kit_cells_are_refused(kit_library, cell, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.models_text(kit_library, [cell])


# hand-written library

def test_case_specify_lines(case_file):
    text = case_file.read_text()
    assert specify(text, "obp_case_buf") == ["(A => X) = (0.1122, 0.1021);"]
    assert specify(text, "obp_case_inv") == ["(A -=> Y) = (0.0723, 0.0623);"]
    assert specify(text, "obp_case_xor") == [
        "if (~B) (A => X) = (0.1301, 0.1201);",
        "if (B) (A -=> X) = (0.1501, 0.1401);",
        "ifnone (A => X) = (0.1501, 0.1401);",
        "(B => X) = (0.1802, 0.1702);",
    ]
    assert specify(text, "obp_case_dff") == [
        "(posedge CLK => (Q : D)) = (0.2122, 0.2021);",
        "(negedge RESET_B => (Q : 1'b0)) = 0.1622;",
        "(posedge CLK => (Q_N : D)) = (0.2422, 0.2322);",
        "(negedge RESET_B => (Q_N : 1'b1)) = 0.1822;",
        "$width(posedge CLK, 0.0911, 0, notifier);",
        "$width(negedge CLK, 0.1011, 0, notifier);",
        "$setuphold(posedge CLK, posedge D, 0.0511, -0.0211, notifier);",
        "$setuphold(posedge CLK, negedge D, 0.0611, -0.0111, notifier);",
        "$recrem(posedge RESET_B, posedge CLK, 0.0811, -0.0311, notifier);",
        "$width(negedge RESET_B, 0.1211, 0, notifier);",
    ]
    assert "(here 0.02 or 0.025 pF)" in text


def test_flop_model(case_file):
    text = module(case_file.read_text(), "obp_case_dff")
    assert "module obp_case_dff (CLK, D, RESET_B, Q, Q_N);" in text
    assert "  reg notifier;" in text
    assert "  obp_udp_dff (IQ, D, CLK, clear, 1'b0, notifier);" in text
    assert "  not (clear, RESET_B);" in text
    assert "  not (Q_N, IQ);" in text


def test_flop_captures_on_the_rising_clock_and_clears(case_file, tmp_path):
    events = simulate(tmp_path, [case_file], CASES / "tb_flop.v", {"FLOP": "obp_case_dff"})
    # RESET_B low at 0 and again at 35, CLK rising at 10, 20, 30 and 45 with D 1, 0, 1, 1
    expected = [("0", 0.1622), ("1", 10.2122), ("0", 20.2021), ("1", 30.2122), ("0", 35.1622)]
    seen = [(value, time) for signal, value, time in events if signal == "Q"]
    assert [value for value, _ in seen] == [value for value, _ in expected]
    for (_, time), (_, wanted) in zip(seen, expected):
        assert time == pytest.approx(wanted, abs=PICOSECOND)


def test_kit_flop_captures_and_clears(kit_file, tmp_path):
    events = simulate(tmp_path, [kit_file], CASES / "tb_flop.v", {"FLOP": "sg13g2_dfrbpq_1"})
    assert [value for signal, value, _ in events if signal == "Q"] == ["0", "1", "0", "1", "0"]


# pulse generators

@pytest.fixture(scope="module")
def pulse_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("pulse") / "pulse.v"
    verilog.write_verilog(PULSE_LIB, path)
    return path


def pulse_entries():
    """cell_rise and cell_fall of the case at 18.6 ps and 23.4 fF, read from its result file."""
    case = json.loads(PULSE_CASE.read_text())
    rise, fall = case["arcs"]
    slew, load = rise["index_1"].index(STATED_SLEW), rise["index_2"].index(STATED_LOAD)
    return rise["cell_rise"][slew][load], fall["cell_fall"][slew][load]


def test_pulse_model_states_the_liberty_entries(pulse_file):
    rise, fall = pulse_entries()
    widths = json.loads(PULSE_CASE.read_text())["min_pulse_width"][0]
    stated = widths["index_1"].index(STATED_SLEW)
    text = module(pulse_file.read_text(), "obp_case_pgen")
    assert "module obp_case_pgen (CLK, P);" in text
    assert f"  specparam rise_delay = {rise!r}, fall_delay = {fall!r};" in text
    assert specify(pulse_file.read_text(), "obp_case_pgen") == [
        "(posedge CLK => (P : 1'b1)) = (rise_delay, fall_delay);",
        f"$width(posedge CLK, {widths['high'][stated]!r}, 0, notifier);",
        f"$width(negedge CLK, {widths['low'][stated]!r}, 0, notifier);"]
    assert "(here 0.0234 pF)" in pulse_file.read_text()


@pytest.mark.parametrize("flags", [["-g2012"], ["-g2012", "-gspecify"]], ids=["plain", "specify"])
def test_pulse_model_gives_one_pulse_on_each_rising_clock(pulse_file, tmp_path, flags):
    binary = tmp_path / "pulse.vvp"
    compiled = subprocess.run(["iverilog", *flags, "-DPULSER=obp_case_pgen", "-o", str(binary), str(pulse_file),
                               str(CASES / "tb_pulse.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    events = [(match.group(1), match.group(2), float(match.group(3)))
              for match in re.finditer(r"^(CLK|P) ([01xz]) (\d+\.\d+)$", run.stdout, re.M)]
    assert len(events) > 6, run.stdout

    # CLK rises at 5 and 15 (high for 50 ps only), goes unknown at 20.05, and falls at 10, 15.05 and 25.05
    rise, fall = pulse_entries()
    wanted = [("1", 5 + rise), ("0", 5 + fall), ("1", 15 + rise), ("0", 15 + fall),
              ("x", 20.05 + rise), ("0", 20.05 + fall)]
    seen = [(value, time) for signal, value, time in events if signal == "P" and time > 1]
    assert [value for value, _ in seen] == [value for value, _ in wanted]
    for (_, time), (_, expected) in zip(seen, wanted):
        assert time == pytest.approx(expected, abs=PICOSECOND)
    assert seen[1][1] - seen[0][1] == pytest.approx(fall - rise, abs=PICOSECOND)


@pytest.mark.parametrize("old, new, message", [
    ("pulse_clock : rise_triggered_high_pulse;", "pulse_clock : fall_triggered_low_pulse;",
     "pulse_clock fall_triggered_low_pulse is not modelled"),
    ("pulse_clock : rise_triggered_high_pulse;", 'pulse_clock : rise_triggered_high_pulse;\n      function : "CLK";',
     "a pulse_clock output has no function"),
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;", "combinational_fall must be negative_unate"),
    ("timing_type : combinational_fall;", "timing_type : combinational;",
     "takes combinational_rise and combinational_fall arcs, not combinational"),
    ("timing_type : combinational_fall;", "timing_type : combinational_rise;",
     "combinational_rise must be positive_unate"),
    ("cell_fall (delay_4x3)", "cell_rise (delay_4x3)", "combinational_fall needs one cell_fall"),
    ('"0.209222, 0.303302, 0.368822"', '"0.209222, 0.0303302, 0.368822"', "the pulse would end at"),
])
def test_edited_pulse_case_fails(old, new, message, tmp_path):
    text = PULSE_LIB.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write_verilog(path, tmp_path / "out.v")


def test_pulse_model_refuses_a_pin_named_like_its_nets(tmp_path):
    text = PULSE_LIB.read_text().replace("pin (CLK)", "pin (clock)").replace('related_pin : "CLK"', 'related_pin : "clock"')
    path = tmp_path / "edited.lib"
    path.write_text(text)
    with pytest.raises(verilog.VerilogError, match="pin clock has the name of an internal net"):
        verilog.write_verilog(path, tmp_path / "out.v")


# load pick

@pytest.mark.parametrize("values, picked", [
    ([0.02, 0.03], 0.02),
    ([0.03, 0.02], 0.02),
    ([0.015, 0.025], 0.025),
    ([0.025, 0.015], 0.025),
    ([0.001, 0.0234, 0.039], 0.0234),
    ([0.001, 0.039], 0.039),
    ([0.039, 0.001], 0.039),
])
def test_nearest_load(values, picked):
    assert verilog.nearest(values, verilog.LOAD_TARGET) == picked


@pytest.mark.parametrize("values", [[0.25, 0.75], [0.75, 0.25]])
def test_nearest_tie_takes_the_smaller(values):
    assert verilog.nearest(values, 0.5) == 0.25


# functions

@pytest.mark.parametrize("liberty, expected", [
    ("A", "A"),
    ("!A", "~A"),
    ("A'", "~A"),
    ("A B", "A & B"),
    ("A*B+C", "(A & B) | C"),
    ("A+B*C", "A | (B & C)"),
    ("A^B*C", "(A ^ B) & C"),
    ("A|B&C", "A | (B & C)"),
    ("!(A+B)", "~(A | B)"),
    ("(!A*B)+(A*!B)", "(~A & B) | (A & ~B)"),
    ("!A' ^ B", "~~A ^ B"),
    ("1", "1'b1"),
    ("0", "1'b0"),
])
def test_translate(liberty, expected):
    assert verilog.translate(liberty, ["A", "B", "C"]) == expected


@pytest.mark.parametrize("liberty, message", [
    ("", "empty expression"),
    ("A &", "expression ends early"),
    ("(A", "unbalanced parenthesis"),
    ("A)", "unexpected"),
    ("A & | B", "unexpected '\\|'"),
    ("A $ B", "cannot read"),
    ("A + Q", "Q is not one of A, B, C"),
    ("2", "cannot read"),
])
def test_translate_refuses_garbled(liberty, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.translate(liberty, ["A", "B", "C"])


# inputs that must fail

@pytest.mark.parametrize("name, message", [
    ("missing.lib", r"missing\.lib: cannot read"),
    ("no_cells.lib", "library obp_empty_typ has no cells"),
    ("garbled_function.lib", r"cell obp_garbled_and pin X: cannot translate 'A & \| B'"),
    ("missing_slew.lib", r"cell obp_slew_inv pin Y from A combinational cell_rise: "
                         r"input_net_transition index \(0.05, 0.5\) has no entry "
                         r"at the stated slew 0.0186"),
])
def test_bad_liberty_fails(name, message, tmp_path):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write_verilog(CASES / name, tmp_path / "out.v")
    assert not (tmp_path / "out.v").exists()


def test_command_line_reports_errors(tmp_path, capsys):
    assert verilog.main([str(CASES / "missing_slew.lib"), "--out", str(tmp_path / "out.v")]) == 1
    assert "verilog: error: cell obp_slew_inv" in capsys.readouterr().err
    assert verilog.main([str(CASE_LIB), "--out", str(tmp_path / "out.v"), "--cell", "obp_case_buf"]) == 0
    assert "module obp_case_buf " in (tmp_path / "out.v").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("cell (obp_case_buf) {", "cell (obp_case_buf)", "not a Liberty file"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 0.001 ns"),
    ('time_unit : "1ns";', 'time_unit : "10ns";', "time_unit is 10 ns"),
    ('time_unit : "1ns";', "", "no single time_unit"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "is not 1, 10 or 100 ns or ps"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "neither pf nor ff"),
    ("capacitive_load_unit (1, pf);", "", "no single capacitive_load_unit"),
    ('"0.1011, 0.1122, 0.1233, 0.1544"', '"0.1011, 0.1122, 0.1233"', "values do not match"),
    ('"0.1011, 0.1122, 0.1233, 0.1544"', '"0.1011, 0.11x22, 0.1233, 0.1544"', "cannot read numbers"),
    ('function : "A";', "", "cell obp_case_buf pin X: output has no function"),
    ('when : "B";', 'when : "!B";', r"two timing groups give if \(~B\)"),
    ("min_pulse_width_low : 0.1211;", "min_pulse_width_low : -0.1211;", "negative value"),
    ("direction : output;\n      function : \"A\";",
     "direction : output;\n      function : \"A\";\n      three_state : \"A\";", "three-state"),
])
def test_edited_case_fails(old, new, message, tmp_path):
    text = CASE_LIB.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write_verilog(path, tmp_path / "out.v")


def test_same_liberty_gives_the_same_bytes(tmp_path):
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        shutil.copy(CASE_LIB, tmp_path / folder / "obp_case.lib")
        verilog.write_verilog(tmp_path / folder / "obp_case.lib", tmp_path / folder / "obp.v")
    first = (tmp_path / "first" / "obp.v").read_bytes()
    assert first == (tmp_path / "second" / "obp.v").read_bytes()
    assert str(tmp_path).encode() not in first


def test_femtofarad_library_picks_the_same_entries(case_file, tmp_path):
    text = CASE_LIB.read_text().replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    for old, new in (("0.001, 0.02, 0.03, 0.1", "1, 20, 30, 100"),
                     ("0.001, 0.015, 0.025, 0.1", "1, 15, 25, 100"),
                     ('index_2 ("0.02, 0.03")', 'index_2 ("20, 30")')):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "femtofarad.lib"
    path.write_text(text)
    assert verilog.write_verilog(path, tmp_path / "out.v") == case_file.read_text()
